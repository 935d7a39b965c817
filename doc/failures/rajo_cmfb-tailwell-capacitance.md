# rajo_cmfb tailwell pole

With a foldback limiter of four 4 um by 1 um fingers on tailwell and a mirror of 2 um long fingers, the tailwell pole was 3.5 MHz and the transfer from output common mode to tailwell had a second pole near 2.5 MHz. The limiter channel, in triode with its gate on vbp, put about 250 fF of gate capacitance on tailwell. The mirror gate area (about 320 um2 in total) against the diode transconductance gave the second pole.

The limiter was then cut to one 4 um by 0.5 um finger, which put the pole at 4.2 MHz to 4.9 MHz with the first-stage tail fixture. The load is now 60 kOhm instead of 97 kOhm, and the limiter gate follows tailwell through the clamp diode, so its gate capacitance no longer loads tailwell.

Every figure in this note is from the schematic netlists, simulated with the cmfb decks of benches/blocks (make block) or with the macro testbenches through signoff sim at the named corner.
