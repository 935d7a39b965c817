# rajo_bias: start-up latch lost on a supply ramp

The start-up leg is a latch that holds the kick device M8 on until the core runs and then switches it off with no standing current. Two earlier versions failed on the supply ramp from 0 V with pd low.

In the first, the latch was set by a PMOS copy of the core mirror on pgate. During a ramp pgate lags vdd by about a threshold, so that device conducted while the core was still dead. At ss, 1.08 V and -20 C with a 1 us ramp the latch switched the kick off at the end of the ramp with ngate still near 0.1 V, and the bias started about 1 us later only because the core leaks its way out of the zero state in this model. In the second version the latch node was the output of an ordinary inverter driven by the start node. On the same ramp the inverter output rose first, the latch powered up in its off state, and again the bias started late and by itself.

The latch now senses ngate with M11, which conducts only when current flows in the NMOS half of the core, so a lagging pgate cannot end the kick. The inverter pull-up M14 (0.5/40 um) is weaker than the start pull-up M10 (0.5/20 um), so the start state wins the race on any ramp, and M10 is weak enough that M11 beats it once the core runs. An intermediate sizing (M10 at 0.5/10 um, M11 at 8/0.5 um) stayed in the start state at ss, 1.32 V and -20 C, with the kick on and Iu at twice its value, which is why the final unit current is printed beside the settling time in bias_startup. The present sizing starts for 1 us and 100 us ramps at tt, ss and ff, at ss with 85 C, at ff with 1.08 V (85 C and -20 C), at ss with 1.32 V, at ss with bcs passives, at ff with wcs passives, and at tt with -20 C and 85 C.

Every figure in this note is from the schematic netlist, simulated with the block decks bias_op, bias_startup, bias_wake and bias_pd of benches/blocks (make block).
