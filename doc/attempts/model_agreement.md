# Model agreement at ss, 1.08 V, 85 C with typical passives

The row model_agreement holds the model's 0.1% settling time within 15% of the transistors'. It is met at the five corners of CI and at five of the six crossings of tests/cases/crossings.toml (0.05% to 1.6%, make datasheet at commit c64178f). At the crossing ss_hot_typ (ss, 1.08 V, 85 C, typical passives) the transistors settle in 105.5 ns and the model in 127.9 ns, 21.2% apart. This case is outside CI and stays listed in signoff/pending.

The analysis and the attempts below were run before the rest drop replica of rajo_cmfb was changed at commit c64178f, when the two settling times were 105.4 ns and 128.2 ns (21.6%). Measured the same way on the step waveforms of the model bench at ss_hot_typ, extracted view, of both designs (a run by hand at d3edad9 and make datasheet at c64178f), the change moved the last undershoot of the transistors and of the model by about 0.004 mV.

## Analysis

After the step the transistors ring down to a last undershoot of -0.39 mV near 115 ns, 2.5% inside the 0.4 mV band (0.1% of 400 mV), so their settling time ends at 105.4 ns, before that undershoot. The model's undershoot at the same time is -0.44 mV to -0.46 mV, outside the band, and its settling time ends after it, at 128 ns. The settling time jumps by the spacing of the ringing's extremes (about 20 ns) when an extreme crosses the band, so the agreement there needs the ringing to 0.01 mV, 2.5e-5 of the step.

The small-signal loops agree. The transistors' gain of -2 loop has 66.61 deg of phase margin at 8.01 MHz, and the model's 66.45 deg at 7.98 MHz, at zero output and at 200 mV of output alike. The remaining difference is in the first 40 ns, where the model lags the transistors by up to 5 mV at 20 ns and then overshoots by 1.1 mV more at 60 ns (model bench runs at ss_hot_typ, step_transistor.raw and step_model.raw).

## Attempts

1. Second pole and nulling zero fitted only between 1/20 and 1/2 of the unity-gain frequency, where the loop crosses unity: 20.7% (signoff sim of tests/cases/crossings.toml, benches and model, in make datasheet at commit b1e3ef7).
2. A third pole and a feed-forward zero added, fitted from 1/20 to 3 times the unity-gain frequency, which matches the open-loop response within 0.005 dB and 0.03 deg in the loop band: 21.6% (the crossings run of make datasheet at commit 0579c0a, bench model).
3. The first stage's tanh limit replaced by i = vid/(1 + |vid/vsat|^k)^(1/k) with k from 2 to 10, at the same slew rate, and the slew rate scaled from 0.8 to 1.5 times its fit: the model settles in 126.2 ns to 128.3 ns, 19.7% to 21.7% apart. The undershoot near 120 ns stays between -0.36 mV and -0.47 mV in every case, and the transistors' early trace at 20 ns lies between k = 2 and k = 3. These runs were made by hand on the model of attempt 2 and were not kept in the model.

The best figure is 20.7%, from attempt 1. The model of attempt 2 is kept, because it also matches the open-loop unity-gain frequency and phase margin, which attempt 1 gives 12% low and up to 4 deg high.

A further run by hand put a series resistance of 200 Ohm to 500 Ohm ahead of the model's input capacitance, as the transistors' input admittance shows from 10 MHz to 100 MHz (310 Ohm to 410 Ohm per input at ss_hot_typ). It moved the model's settling time there by under 1 ns and its loop phase margin by under 0.1 deg, so it was not kept.
