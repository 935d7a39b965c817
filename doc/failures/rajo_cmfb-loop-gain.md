# rajo_cmfb common-mode gain

The first cut had a gain G from output common mode to the tailwell drop of 0.25 to 0.29. Its four devices shared one tail, so the sum of the two sense currents rose with the differential swing, and 250 kOhm source resistors were needed to hold that shift, which left only about 0.25 of the reference current per volt.

Each output now has its own pair (sense against a reference at vcm) with its own tail. The current that a pair gives to its reference side is odd in the differential signal, so the swing shift of the exponential part cancels without heavy degeneration, and 10 kOhm source resistors remain. The body transconductance was measured at about 1.2 per volt of the device current, well below the 0.12 of gate transconductance that was assumed, so G needs 7.5 uA per pair with a 60 kOhm load. The sense drains feed kc directly against a one to one mirror of the reference currents, so no ratio k has to be matched and the difference is zero at rest.

G is 0.70, 0.70 and 0.68 at tt, ss and ff on the block. In the macro the CM loop crosses unity at 2.1 MHz, 1.5 MHz and 2.8 MHz with 74, 76 and 70 degrees of phase margin.

Every figure in this note is from the schematic netlists, simulated with the cmfb decks of benches/blocks (make block) or with the macro testbenches through signoff sim at the named corner.
