# Model poles and zeros against the transistors' response

The first model had a dominant pole, a second pole and the nulling zero, fitted by least squares on the whole open-loop response from 1 Hz to twice the unity-gain frequency. At tt it gave a pole at 20.3 MHz and a zero at 14.8 MHz, and the model settled the 400 mV step in 94.1 ns against 125.3 ns on the transistors, 24.9% apart against the 15% of the model agreement row. The model's gain of -2 loop had 68.2 deg of phase margin at 8.94 MHz, and the transistors' had 66.1 deg at 8.67 MHz (the loop deck of the model bench run on both).

The transistors' phase falls from -87 deg at 40 MHz to -118 deg at 100 MHz and -165 deg at 200 MHz, while the gain falls less than one pole would give. This is a third pole together with a zero in the right half plane, the feed-forward of the output devices' gate-drain capacitance. With one pole and one zero above the dominant pole, the fit followed that band and gave away 2 to 3 deg near 10 MHz, where the closed loop crosses unity. The settling time follows that band closely, because the transistors' last excursion at tt (-0.46 mV at 120 ns) lies close to the 0.4 mV band.

Fitting the pole and the zero only from 1/20 to 1/2 of the unity-gain frequency met the agreement row at the five CI corners (0.8% to 2.7%), but the model's open-loop unity-gain frequency then read 15% to 20% low. The model now has a third pole and a feed-forward zero as well, fitted from 1/20 to 3 times the unity-gain frequency with three times the weight below half of it, from four starts with the two zeros on either side. It matches the transistors' response within 0.005 dB and 0.03 deg in the loop band at all ten corners of CI and the crossings, and their open-loop unity-gain frequency within 0.7% and phase margin within 0.4 deg.

The figures are from signoff sim of signoff/rajo.toml and tests/cases/crossings.toml, bench model, with rajo_ota1 and rajo_cmfb extracted and rajo_bias and rajo_ota2 as schematics, and from the fits of rajo/fit.py run by hand on those runs' open-loop responses.
