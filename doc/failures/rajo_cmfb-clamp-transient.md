# rajo_cmfb clamp overshoot and recovery window

The clamp limits the current into kd to a multiple of the clamp diode current, and both follow the replica, so the steady largest drop tracks the resting drop (1.8 times it, 222 mV, 205 mV and 246 mV at tt, ss and ff on the block). In the swing bench at ff the drop still reached 333 mV for about 50 ns when one output was overdriven. kd falls by almost a volt when the limiter leaves triode, and the gate to channel charge of a 7 um by 2 um limiter pulled gl down with it.

A 0.2 pF or 0.5 pF capacitor from gl to tailwell was tried to hold the gate. It was removed because gl must return from vdd through the clamp diode current (about 0.4 uA at ss) after every release, and the larger capacitor kept the clamp shut for about 1 us, so the outputs stayed at the rail after the overdrives at ss (135 mV and 392 mV of common-mode error). The limiter is now 3.25 um by 1 um against a 0.5 um by 1 um diode, which halves the coupled charge, and the ff overshoot peaks at 287 mV.

The window is narrow. The first stage needs about 208 mV to leave the rail with both outputs high at ss, and a clamp at 1.75 times the resting drop (202 mV at ss) left the outputs at the rail for 2 us after the one-sided overdrives.

Every figure in this note is from the schematic netlists, simulated with the cmfb decks of benches/blocks (make block) or with the macro testbenches through signoff sim at the named corner.
