# rajo_bias: references blocked by a late cascode gate

The first cut of rajo_bias generated vbnc and vbpc in legs of their own, each a low-density diode fed with Iu, and drew the vbn and vbp references as unit devices diode-connected through a cascode on those gates. When pd fell, the PMOS source of the vbn reference charged vbn towards 0.84 V while vbnc, slowed by its own 1 pF load, still held the reference cascode off. The sinks then drew several times their current, and vbp was pulled to ground because its own cascode gate vbpc was still near vdd. The unit currents took more than 1 us to recover at tt.

The cascode gates are now taken from the reference legs themselves. vbnc sits on top of a 33 kOhm rppd (R2) above vbn in the same leg, and vbpc below a 27 kOhm rppd (R3) under vbp, so each cascode gate moves with its own reference and no reference can be blocked by a lagging gate. This also removed two legs and 5 uA. The cost is that the cascode voltage tracks Iu times R, which follows the constant-gm law, so the source devices sit at 0.17 V (ss) to 0.29 V (ff) instead of a fixed voltage.

Every figure in this note is from the schematic netlist, simulated with the block decks bias_op, bias_startup, bias_wake and bias_pd of benches/blocks (make block).
