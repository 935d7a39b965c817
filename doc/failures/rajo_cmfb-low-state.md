# rajo_cmfb stable state with the outputs low

Two states with both outputs near vss were found, one in the idle bench at tt (output common mode 576 mV below vdd/2) and one in the operating point of the cmloop bench at ss. In both, the resting drop stayed at its normal value while the sense pairs carried no current, and the first stage holds its outputs low at that drop.

The first cause was the pull-down of the pair sources. With the sense drains on kc, a pair source pulled to vss lets the sense device conduct from kc through its forward-biased well, which adds to the drop. The pair sources are now tied to kc when a pair is off, so no current flows. The second cause was that the resting current stays on when the detector is not ready. A PMOS on en now pulls the clamp gate gl to vdd, which removes the drop until the detector sees both outputs up, as in the first cut. The third case is both pairs starved by their low-output switches while the detector is still on. Two series devices on lowp and lown then pull bothb low, and a PMOS pulls gl to vdd in the same way.

Note that the sense drains sit at kc (0.22 V to 0.30 V), so a sense well at vss is forward biased by up to 0.3 V at ss during wake-up. The forward bias list reads the sense sources, which are tied to kc in that state, so it covers this case.

Every figure in this note is from the schematic netlists, simulated with the cmfb decks of benches/blocks (make block) or with the macro testbenches through signoff sim at the named corner.
