# Output common mode off vdd/2 in the first whole macro

The four first-cut leaves were wired in the top level and run in the swing, wake and startup testbenches. The output common mode settled 56 to 65 mV above vdd/2 at tt, 60 mV below it at ff, and at the upper rail at ss. Over 30 mismatch samples at tt its error had a sigma of 99 mV, and some samples stayed at the rail.

## Cause

The first stage balances at one tailwell drop (130 mV at tt, 112 mV at ss, 151 mV at ff with the real bias generator, found with tailwell forced). The CMFB gives its resting drop with both outputs at vdd/2 (121 mV, 83 mV and 170 mV), and any difference is divided by the CMFB gain from output common mode to tailwell, which was only 0.27. The needed drop follows absolute temperature, because the forward-biased tail current rises exponentially with drop/(n Ut). The resting drop was the small difference of k times the reference current and a fixed source of k-1 units, so a small shift of the NMOS mirror ratio across corners moved it a lot. At ss the error lifted the outputs until the input pair was starved, and the stage then held the outputs at the rail because the clamped CMFB drop (165 mV) was less than the 208 mV that the first stage needs to leave that state.

## Fix

The second cut of rajo_cmfb takes its resting drop from a replica of the first stage's balance and raises the gain to 0.7 with one sense pair for each output. The output common mode error in the swing testbench fell to 10.8 mV at tt, 13.8 mV at ss and 5.1 mV at ff, and to 29.8 mV worst of 30 mismatch samples at tt (signoff run of the configuration in signoff/, schematic).
