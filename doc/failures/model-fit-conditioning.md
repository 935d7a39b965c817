# Model fit stalled by badly scaled parameters

When the third pole and the feed-forward zero were added, the first fitter took the poles as the log of angular frequency (about 20) and the zeros as reciprocal angular frequency (about 1e-9), with finite-difference steps scaled to each. With four starts, one start overflowed the exponential and stopped on a singular matrix (numpy LinAlgError), and after least squares took the place of the solve, the poles did not move from their start at 2 and 5 times the unity-gain frequency. At tt the fitted band was then off by 0.26 deg, and at ff_wcs by 0.88 deg. These figures come from rajo/fit.py run by hand on the open-loop responses of the model bench in make datasheet at commit b1e3ef7.

The parameters are now all of order one, in units of the unity-gain frequency: the log of each pole over it, held between 1/100 and 1000, and its ratio to each zero. A start that leaves the finite region counts as infinite cost. The same responses then fit within 0.005 dB and 0.03 deg at all ten corners. tests/test_fit.py recovers a product-like response and a shorted-resistor response to 1%.
