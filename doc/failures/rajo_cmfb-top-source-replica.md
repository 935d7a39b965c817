# rajo_cmfb resting drop at low supply and high temperature

At ss and at ff with a 1.08 V supply and 85 C, the output common mode of the macro settles 52 mV to 63 mV above vdd/2. The replica of the first-stage balance gives a resting drop of 144 mV (ss) and 154 mV (ff), while the first stage needs 182 mV and 184 mV. At the three sign-off corners the two agree within 4.5 mV.

## Cause

The replica loads five tail units with seven NMOS units and leaves out the top sources and the tail unit whose well is at vdd. This holds only while a unit A device at vbp carries the same current as an NMOS unit at vbn. In rajo_bias the vbp reference leg stacks two PMOS devices, the 27 kOhm rppd and the cascoded NMOS sink, and at 1.08 V and 85 C vbpc falls to 0.19 V. The sink cascode M21 then has 46 mV across it against a saturation voltage of 236 mV, the sink M22 leaves saturation, and the leg carries 2.28 uA per unit against 2.41 uA in the vbn leg. The top sources of the first stage follow vbp and carry 9.11 uA each against folding sinks of 19.50 uA, so the tail must supply 1.3 uA more than the replica assumes. With the tail's body transconductance this is 38 mV of drop. The effect is 1.6 % at tt, where M21 already sits 17 mV below its saturation voltage.

| Corner | Unit A at vbp (uA) | NMOS unit at vbn (uA) | Needed drop (mV) | Replica drop (mV) |
|---|---|---|---|---|
| tt | 2.50 | 2.54 | 136 | 129 |
| ss, 1.08 V, 85 C | 2.33 | 2.49 | 182 | 142 |
| ff, 1.08 V, 85 C | 3.17 | 3.34 | 184 | 147 |
| ff, 1.32 V, 85 C | 3.58 | 3.61 | 155 | 147 |

The unit currents are those of the bias_op deck at 0.3 V, and the drops are those of cmfb_rest with the replica node rw.

## Status

A complete replica was simulated: the five tailwell units and the vdd unit, eight unit A copies at vbp with a cascode whose gate comes from a unit A diode over 108 kOhm, and sixteen NMOS units under a copy of both folding cascodes. It follows the needed drop within 0.5 mV to 2.8 mV at 1.08 V (ss and ff at 85 C, ss at -20 C with either resistor corner) and within 2.2 mV at tt, and the swing testbench then gives 22.5 mV and 13.8 mV at the two hot low-supply crossings. It was not kept, for three reasons. At ff with 1.32 V the copy is 9.6 mV high, because the local cascode gate cg sits 17 mV above vbnc and the cascode copy has 0.36 V more drain voltage than the first-stage cascode. The resting drop of 183 mV and 186 mV raises the clamp, which is 1.65 to 1.8 times the resting drop, above the 300 mV well limit. On a 1 us supply ramp the sink copies conduct before the top copies, because the vbp leg starts last, so the replica well rw reached 365 mV of forward bias and tailwell 401 mV.

A mend in rajo_bias that gives the vbp leg's NMOS sink enough headroom at 1.08 V would remove the cause for every block that uses vbp, and the present replica would then need no change. Otherwise the replica needs the top copies together with a limit on the rest current during start-up and a clamp that does not grow with the resting drop (see the recovery window in rajo_cmfb-recovery-window).

Every figure in this note is from the schematic netlists, simulated with the cmfb decks of benches/blocks (make block) or with the macro testbenches through signoff sim at the named corner.
