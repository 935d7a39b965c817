# rajo_cmfb mirror ratio

The first cut drew k times the reference current with a plain NMOS mirror whose output sat at tailwell, near vdd, while the diode sat at its own gate voltage near 0.25 V. In weak inversion the drain-induced barrier lowering of the output device raised the ratio by about 40 % even at 2 um length, and the ratio moved between 4.6 and 5.9 across the corners for a nominal 5. A single wide finger against narrower diode fingers doubled the ratio again through the narrow-width threshold shift. The standing drop then ran from 0.12 V to 0.35 V instead of 0.12 V.

The fixed PMOS source had a second error of the same kind. At tailwell its drain sees only the standing drop (0.12 V), which is at the edge of saturation for a unit-B device, so it delivered 5 % to 10 % less than its nominal current.

The mirror output is now cascoded, and the cascode gate comes from a replica stack (one diode finger under one cascode finger, about 0.35 uA from vbt), so the output device sits within about 15 mV of the diode voltage. Every device in the mirror and the replica uses the same finger width. The fixed source feeds the cascode node (kc) instead of tailwell, where it has about 0.9 V across it, and the cascode carries only the net current k*Iref - (k-1)*I0 into tailwell. The residual ratio error of about 2 % is absorbed by the load resistor, and the drop at rest is 115 mV to 123 mV over the three corners.
