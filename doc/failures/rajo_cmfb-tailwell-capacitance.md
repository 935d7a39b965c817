# rajo_cmfb tailwell pole

With a foldback limiter of four 4 um by 1 um fingers on tailwell and a mirror of 2 um long fingers, the tailwell pole was 3.5 MHz and the transfer from output common mode to tailwell had a second pole near 2.5 MHz. The limiter channel, in triode with its gate on vbp, put about 250 fF of gate capacitance on tailwell. The mirror gate area (about 320 um2 in total) against the diode transconductance gave the second pole.

The limiter is now one 4 um by 0.5 um finger and the mirror uses 2 um by 0.5 um fingers. The pole with 150 fF of external load is 6.6 MHz to 7.8 MHz over the corners, and 4.2 MHz to 4.9 MHz with the first-stage tail fixture in addition. The shorter limiter also lowered the clamp, which now holds the drop at 165 mV to 190 mV.
