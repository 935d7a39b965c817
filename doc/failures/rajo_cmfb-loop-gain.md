# rajo_cmfb common-mode gain

The gain G from output common mode to the tailwell drop is 0.25 to 0.29 over the corners, against a target of at least 1. The source resistors that hold the common-mode shift at full swing below 10 mV set it. The body effect itself is curved (the threshold follows the square root of the source-to-well voltage), so even with very large resistors about 7 mV of shift remains at 800 mVpp, which leaves little room for the exponential part. The resistors therefore had to be 250 kOhm, and the reference side then changes by only about 0.25 of its current per volt of output common mode.

With the drop at rest fixed at 0.12 V, G is about 0.12 * 0.25 * k, or 0.03 per unit of mirror ratio k, so G of 1 needs k near 33. The tailwell pole limits the load resistor to about 100 kOhm, so the reference current cannot fall below about 1.2 uA, and k of 33 would take about 45 uA. The block uses k = 9 at 15 uA, above the 10 uA budget, as a compromise.

Note that the gain does not help against errors inside the block. A fractional error e in the mirror ratio or in the fixed source shifts the drop by 0.12 * k * e, which refers to the output as e / 0.25 V whatever k is. One percent of mirror or source mismatch therefore moves the output common mode by about 40 mV.
