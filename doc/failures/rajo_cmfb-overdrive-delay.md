# rajo_cmfb overdrive turn-off delay

This failure is open. When one output falls from vcm to vss in 50 ns while the macro is awake, the detector turns the CMFB tail off about 260 ns to 310 ns later. Until then the sense source stays at the PMOS source voltage above a well that has reached vss, and the forward bias of that well reaches 294 mV at tt and 357 mV at ss, over the 300 mV limit.

The delay is set by the detector currents. The comparator tail (about 130 nA) has to discharge the comparator output, and the 130 nA pull-up then has to raise the inverting stage output through its node and coupling capacitance. A turn-off in a few tens of nanoseconds would need roughly ten times these currents, which is outside the few hundred nanoamperes allowed for the detector. The slow ramps of the threshold test (20 us) do not show the problem.
