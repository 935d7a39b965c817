# rajo_cmfb resting drop from a replica of the tail

A resting drop made from unit currents into rppd does not follow the needed drop. The product of the unit current and an rppd is 0.75 of its tt value at ss and 1.34 at ff, while the needed drop moves by 0.89 and 1.14, which leaves errors of 15 mV to 23 mV of drop.

The block now holds a replica of the first-stage balance. Five unit B devices in their own well (rw) are loaded by seven NMOS units, and a local loop with its dominant pole on x sets rw through rrw so that the two currents are equal. The current in rrw is copied into rload, split three to one between kc and the clamp diode, so the resting drop equals the replica drop whatever the corner.

The replica only works when its devices see the drain voltages of the first stage. An NMOS unit at vbn carries 14 % more current at 0.6 V than at 0.2 V, so the sinks are cascoded from a local copy of vbnc (cg), and the tail units drive a PMOS cascode at the input pair density whose gate (pg) sits near the input common mode, which puts xr within 30 mV of the first-stage tail drain. The replica leaves out the top sources and the tail unit whose well is at vdd, and it needs 5 % less drop than the first stage at all three corners, so rrw is rload divided by 1.05. The resting drop is then 2.6 mV, 4.5 mV and 3.4 mV from the needed drop at tt, ss and ff.

The replica loop first started with x at vss, so the rest current overshot during a fast supply ramp and the tailwell drop reached 329 mV. The capacitor on x now goes to vdd, so x starts high and the rest current rises from zero.

Every figure in this note is from the schematic netlists, simulated with the cmfb decks of benches/blocks (make block) or with the macro testbenches through signoff sim at the named corner.
