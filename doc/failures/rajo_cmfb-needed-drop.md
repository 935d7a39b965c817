# rajo_cmfb needed drop of the first stage

The drop that the first stage needs at balance was first taken from a DC sweep of a forced tailwell, which gave 130 mV at tt. The first stage with a forced tailwell is bistable, because the feedback network returns part of the output common mode to the input pair. The same sweep run downwards crosses balance at 148 mV, so neither crossing is the point at which the closed loop settles.

The needed drop is now measured with tailwell driven by a stiff ideal loop (a gain of 30 from output common mode to drop) in a transient, which settles on the stable branch. This gives 136 mV at tt, 121 mV at ss and 155 mV at ff. The block deck cmfb_rest prints it beside the resting drop of the CMFB.

Every figure in this note is from the schematic netlists, simulated with the cmfb decks of benches/blocks (make block) or with the macro testbenches through signoff sim at the named corner.
