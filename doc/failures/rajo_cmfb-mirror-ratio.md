# rajo_cmfb mirror ratio

The first cut drew k times the reference current with an NMOS mirror whose output sat near vdd, and drain-induced barrier lowering moved the ratio by up to 40 %. A cascode and a fixed source into kc brought the resting drop to 115 mV to 123 mV.

The mirror is now one to one, but the NMOS output conductance is still large at these drain voltages. With 2 um long fingers, 18 mV between kc and the diode moved the mirror by 1.2 % at ff, which is 12 mV of drop. The mirror, the rest-current split and their diodes now use 4 um long fingers at one current density, and the cascode on kc is 3 um wide so that kc sits within about 10 mV of the diode voltage at every corner.

Every figure in this note is from the schematic netlists, simulated with the cmfb decks of benches/blocks (make block) or with the macro testbenches through signoff sim at the named corner.
