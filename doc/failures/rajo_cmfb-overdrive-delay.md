# rajo_cmfb overdrive turn-off delay

When one output falls from vcm to vss in 50 ns while the macro is awake, the detector turns the CMFB tail off about 300 ns later. Until then the sense source stays at the PMOS source voltage above a well that has reached vss. The first cut reached 357 mV of forward bias at ss in this case.

Each sense pair now has its own tail, and a low output opens its own pair tail and ties the pair sources to kc within about 50 ns, without waiting for the detector. An NMOS with its gate on the output against a 0.7 uA pull-up trips near 0.2 V at tt. The sense devices are also 20 um by 1 um, which lowers their source by about 50 mV. In the swing bench the largest sense forward bias is now 227 mV at tt and the well rows pass at all three corners.

This failure is still open on the block deck cmfb_detect, whose ideal driver pulls the output to vss through 1 kOhm. Its copy f reaches 346 mV at ss. The trip point cannot simply be raised, because the NMOS threshold is highest at ss, where the lowest output of a full swing is 0.34 V.

Every figure in this note is from the schematic netlists, simulated with the cmfb decks of benches/blocks (make block) or with the macro testbenches through signoff sim at the named corner.
