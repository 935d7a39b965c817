# RAJO

RAJO is a fully differential amplifier hard macro for IHP SG13G2. It is the loop-filter amplifier of a hearing-aid audio codec with a 1.2 V analog rail (1.08 V to 1.32 V, -20 C to 85 C). A PMOS-input folded cascode drives a common-source second stage with Miller compensation and a nulling resistor. The output common mode is held by body-driven continuous-time CMFB: two PMOS sense devices carry the outputs on their n-wells, matched reference devices carry vdd/2 on theirs, and the reference side's current drives the n-well of the first stage's PMOS tail. A self-biased constant-gm generator feeds every block, and one power-down input pulls every internal node to a rail.

```
            vdd
             |
 pd ---> [rajo_bias] --vbp vbt vbpc vbn vbnc vcm pdb--+----------------+
             |                                        |                |
 inp --->[rajo_ota1]--o1p o1n-->[rajo_ota2]--+-----> outp              |
 inn --->  tail well ^                       +-----> outn              |
                     |                                |  |             |
                     +------ tailwell ------- [rajo_cmfb] <-- vcm -----+
```

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V, 1.2 V nominal |
| inp, inn | input | differential input, common mode 0.4 V in the gain of -2 |
| outp, outn | output | differential output, common mode vdd/2, 800 mVpp differential full scale |
| pd | input | power-down, active high |

## Design

| Block | Contents | Current at tt, schematic (block deck) |
|---|---|---|
| rajo_bias | weak-inversion beta multiplier over a 45 kOhm rppd with a start-up latch that switches itself off, a vbp leg of a plain diode under a long NMOS cascode, vbpc from a vdd/5 rppd divider, the rppd divider for vcm, the pd inverter, and a power-down switch on every stack and midpoint | 31.8 uA (bias_op) |
| rajo_ota1 | PMOS input pair (56u/0.7u) in its own well, a tail of six unit devices with five of them on the tailwell n-well, NMOS folding sinks of 128 um2, and PMOS top sources of 64 um2 under 1 um cascodes | 38.5 uA (ota_op) |
| rajo_ota2 | NMOS common source with a PMOS load of 50 uA per side, a 1.1 pF cap_cmim in series with a 6.9 kOhm rppd from each output to o1, and a rail release that feeds o1 from vbt while both outputs are high | 101 uA (ota_op) |
| rajo_cmfb | for each output a sense PMOS with its well on the output against a reference PMOS with its well at vcm, each pair with its own 7.5 uA tail and 10 kOhm source resistors, the sense current against a 48 um by 8 um mirror of the reference current into a 58 kOhm rppd load from vdd, a replica of the first stage's balance that sets the resting drop through an NMOS gain stage, a clamp on the drop, and low-output detectors that starve a pair and open the clamp | 45.6 uA (cmfb_dc) |

The first stage balances only at one tailwell drop, which follows absolute temperature (136 mV at tt, 121 mV at ss and 155 mV at ff in the block deck cmfb_rest, before the bias generator's rework). The CMFB takes its resting drop from a replica of that balance, and its gain of 0.7 from output common mode to drop corrects the rest. The replica's high-impedance node drives the gate of an NMOS that sets the current in the replica's load, so the node sits one NMOS gate-source voltage above ground and both replica cascodes stay saturated over the whole supply range (doc/failures/rajo_cmfb-replica-level.md). While either output is below about 0.2 V its sense pair is starved, its sources are tied to kc and the clamp gate is pulled to vdd, so tailwell goes to vdd and the first stage lifts the outputs. While both outputs are high the second stage's rail release pulls them down, whatever drop the CMFB gives. The reason for each device size is written beside the device in the schematics. The top sources and cascodes of the first stage keep at least 51 mV of saturation margin at every corner and crossing (block deck bias_headroom). The vbp leg's cascode M21 keeps 32 mV at ss, 1.08 V, 85 C with typical passives, below the 50 mV it keeps elsewhere, because its sink M22 needs the shared headroom at -20 C.

## Layout

rajo_ota1 and rajo_cmfb are drawn by short Magic Tcl scripts in layout/, which place the kit's device generators and straight wire segments, with no router. `make layout` builds them into build/layout. The input pair, the folding sinks and the top sources of the first stage are common-centroid arrays with dummies at their ends, as are the sense and reference devices and the mirror of the CMFB. The first stage's tail devices on tailwell sit in an n-well with its own tap, the pair in a well at its common source, and every well that carries a signal has a guard ring. Every port and every inner net is labelled in the top cell, so the testbenches probe the same names in both views. rajo_bias and rajo_ota2 are not drawn yet and are simulated from their schematics.

The areas and capacitances are the figures area_um2 and wiring_fF of `signoff run` of each block's configuration at commit c64178f, on the extracted layout.

| Block | Area | Extracted wiring and well capacitance | Plot |
|---|---|---|---|
| rajo_ota1 | 3481 um2 | 505 fF | doc/rajo_ota1_layout.png |
| rajo_cmfb | 14707 um2 | 1507 fF | doc/rajo_cmfb_layout.png |

Each drawn block has its own configuration (signoff/rajo_ota1.toml, signoff/rajo_cmfb.toml) of kind analog, with zero DRC errors in the kit's KLayout deck, an LVS match by Magic and Netgen, extraction, and one row on the block alone (the first stage's DC gain, the CMFB's gain from output common mode to tailwell drop). tools/rules.py measures two of the kit's rules on each GDS with the klayout module: LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the spacing beside wide metal (M1.e, M1.f, M2.e to M5.f and TM2.bR). The kit's deck misses two wide lines closer than the rule when they face each other, which the script finds. `make drc` runs both, and its pytest tests (tests/test_rules.py) build small layouts that break and keep each rule.

Magic's IHP extraction has no n-well to substrate capacitance, and RAJO's wells carry signals (tailwell, the pair's common source, the sense and reference wells, the replica wells). `make pex` therefore runs Magic's extraction through signoff and then tools/wellcap.py, which finds every n-well in the GDS, names it by the net of its taps, and adds a capacitor from it to vss. The kit has no plain n-well diode, so the area, edge and corner terms are those of the outer junction of the kit's isolation box (70.13 aF/um2, 471.3 aF/um and 5.6 fF a well, zero bias). These overstate the capacitance of a well reverse biased by about 1 V by roughly 40%. The result, build/pex/CELL.spice, is the extracted view that signoff/rajo.toml simulates in every corner testbench, and the schematics of the drawn blocks carry no estimated wire or well loads.

## Results

Every figure below is from `make datasheet` at commit c64178f (the extracted run, `signoff sim signoff/rajo.toml` of every testbench and the model bench at the five CI corners), whose netlists and benches are those that CI judges. In the View column, extracted means rajo_ota1 and rajo_cmfb as their extracted layouts with well capacitance and rajo_bias and rajo_ota2 as schematics, and model means the Verilog-A model fitted at the corner by the model bench from that view's block runs. The corners are tt (1.2 V, 27 C), ss (1.08 V, -20 C, wcs passives), ff (1.32 V, 85 C, bcs passives), and the two crossings that bind most rows, ss_hot (ss, 1.08 V, 85 C, wcs passives) and ff_hot_low (ff, 1.08 V, 85 C, bcs passives). The mismatch rows use 30 samples at tt with fixed seeds, on the extracted view. doc/datasheet.md gives every row in the schematic view as well, and at the crossings.

| Row | Limit | View | tt | ss | ff | ss_hot | ff_hot_low |
|---|---|---|---|---|---|---|---|
| DC gain (dB) | at least 60 | extracted | 77.9 | 79.0 | 69.3 | 75.4 | 71.2 |
| | | model | 77.9 | 79.0 | 69.3 | 75.4 | 71.2 |
| Unity-gain frequency (MHz) | at least 15 | extracted | 39.1 | 28.2 | 52.9 | 28.4 | 45.3 |
| | | model | 39.2 | 28.3 | 53.2 | 28.4 | 45.4 |
| Phase margin (deg) | at least 55 | extracted | 93.7 | 94.9 | 89.2 | 94.9 | 89.6 |
| | | model | 93.6 | 94.8 | 88.9 | 94.8 | 89.4 |
| CMFB phase margin (deg) | at least 50 | extracted | 64.9 | 68.6 | 58.8 | 63.9 | 58.4 |
| 0.1% settling, 400 mV step (ns) | at most 300 | extracted | 125.3 | 130.9 | 112.4 | 126.3 | 116.9 |
| | | model | 127.3 | 130.2 | 112.4 | 125.8 | 117.0 |
| Model against transistors on 0.1% settling (%) | at most 15 | model | 1.58 | 0.53 | 0.06 | 0.38 | 0.05 |
| Output common mode error (mV) | at most 25 | extracted | 4.1 | 3.9 | 14.3 | 8.2 | 5.2 |
| Input noise, 20 Hz to 20 kHz (uVrms) | at most 20 | extracted | 15.8 | 14.8 | 17.0 | 18.2 | 17.0 |
| Wake-up (us) | at most 2 | extracted | 1.22 | 1.24 | 1.21 | 1.20 | 1.17 |
| Well forward bias, swing testbench (mV) | at most 300 | extracted | 250.2 | 241.2 | 242.0 | 244.9 | 238.4 |
| Bias start-up, 1 us ramp (us) | at most 2 | extracted | 0.53 | 0.60 | 0.21 | 0.52 | 0.25 |
| Loop phase margin, gain of -2 (deg), own row | at least 55 | extracted | 66.1 | 69.8 | 61.5 | 69.6 | 62.2 |
| | | model (own row) | 66.0 | 69.7 | 61.3 | 69.4 | 62.0 |
| THD, 800 mVpp at 10 kHz (dB), stretch | at most -80 | model | -118.6 | -119.0 | -104.0 | -110.9 | -100.3 |

| Row | Limit | Figure |
|---|---|---|
| Output common mode error, worst of 30 samples | at most 40 mV | 30.1 mV |
| Sigma of the signed output common mode at rest, 30 samples, own row | at most 13 mV | 9.07 mV |
| Input offset sigma, 30 samples | at most 3 mV | 0.86 mV |
| Power-down current at ff, 85 C | at most 500 nA | 318 nA |
| Supply power at tt | at most 400 uW | 259 uW |

Bias start-up after the 100 us ramp is 0 at every corner. The stretch row on power-down current at 27 C (50 nA) is met at tt (15.0 nA) and missed with fast transistors at 1.32 V. The project's own rows hold the well forward bias of the startup testbench (at most 231 mV) and of the wake testbench (at most 212 mV) to 300 mV. The model's THD is flat from 100 Hz to 20 kHz, and the transistors give within 2.1 dB of it at 10 kHz (doc/thd.md, from `make thd` at commit 92a2244).

One row keeps less than 10% margin at its worst corner: noise at ss_hot is 18.2 uVrms against 20 uVrms (9%). The contributions of single devices were not broken down. A larger input pair would lower its flicker noise, but its gate capacitance on the 33.8 kOhm network sets the pole that the loop phase margin row guards (61.5 deg at ff against 55 deg), so the pair was kept near 40 um2 and the margin is left at 9%. The attempts on the common-mode sigma, and the well forward bias that a larger mirror costs, are recorded in doc/attempts.

## Operating point

The openloop, cmloop, step, idle and noise testbenches include benches/lib/nodeset.spice (cmloop its copy for the bare leaves), which sets every net of the macro to its settled idle level. `make nodeset` writes both from idle runs at tt, ss and ff as quadratics in vdd, because a nodeset cannot use the temperature. With them Newton iteration converges at all five CI corners and at five of the six crossings, without ngspice's transient fallback (run logs of make datasheet at commit c64178f, extracted view). At ss, 1.32 V, -20 C the fitted levels are those of ff at 85 C, and ngspice falls back to the transient there. The device nodes inside the drawn blocks, and the nets that only the extraction names, are left out, because a nodeset on a node that the simulated view lacks stops ngspice. The schematic view (`--schematic`) therefore starts from the same files. After a change to a circuit `make nodeset` must be run again.

## Crossings

`make crossings` runs every testbench at the corners of tests/cases/crossings.toml beyond the five of CI, outside CI: ff, 1.08 V, -20 C; ss, 1.32 V, -20 C; ss, 1.08 V, -20 C with bcs passives; ff, 1.32 V, 85 C with wcs passives; ss, 1.08 V, 85 C with typical passives; and ss, 1.08 V, 85 C with bcs passives. On the design of the results above every row of the testbenches is met at all six (make datasheet at commit c64178f, with the first stage and the CMFB extracted and the other blocks as schematics). The closest are the output common mode at ff, 1.32 V, 85 C with wcs passives (18.0 mV against 25 mV) and at ss, 1.08 V, 85 C with bcs passives (13.2 mV), noise at ss, 1.08 V, 85 C with typical passives (18.1 uVrms against 20 uVrms), and the well forward bias at ss, 1.08 V, 85 C with bcs passives (262 mV against 300 mV). The model bench runs there too (make crossings and make datasheet). The model agrees with the transistors within 1% at five crossings, and misses at ss, 1.08 V, 85 C with typical passives, where the two settling times are 105.5 ns and 127.9 ns (21.2% against 15%). The transistors' last undershoot there lies just inside the 0.4 mV band and the model's just outside it. The case stays in signoff/pending, with its analysis and three attempts in doc/attempts/model_agreement.md.

## Planted faults

Each fault is a patch in tests/cases that signoff applies to a copy of the project. All are caught in CI. The figures are from `.ci/run` in a fresh clone at commit 479a05a.

| Fault | Patch | Caught by |
|---|---|---|
| sense and reference wells of the CMFB swapped in schematic and layout, so the common-mode feedback turns positive | fault_cmfb_wells_swapped.patch | output_cm (every corner) |
| the low detector's two pull-downs in series, so a starved output can stay low under a held differential | fault_cmfb_low_detector_series.patch | output_cm (231.4 mV at ff_hot_low, four corners outside) |
| Miller capacitors wired straight to o1, which shorts the nulling resistors | fault_nulling_resistor_shorted.patch | phase_margin (30.6 deg at ff) |
| the same patch, judged on the model fitted from the faulty circuit's block runs, whose nulling zero moves into the right half plane | fault_nulling_resistor_shorted.patch (entry nulling_resistor_shorted_model) | model_loop_phase_margin (39.7 deg at ff, every corner below 55 deg) |
| tail-well contact left out of the drawn first stage | fault_ota1_tailwell_tap.patch | LVS of signoff/rajo_ota1.toml |

## Model

model/rajo.va is a Verilog-A model of the macro with its pins, compiled by OpenVAF (`make model`). It has a dominant pole, a second pole with the nulling zero, a third pole with the feed-forward zero of the output devices, slew as a limited current into the compensation, the output gain against swing as a polynomial, the common-mode loop as a gain and a pole to vdd/2, the input capacitance, the supply current, and power-down as a continuous switch. The model bench (`model` in signoff/rajo.toml, rajo/modelbench.py with its decks in benches/model) fits every parameter at each corner from block runs of its own on the same netlists that the corner's other testbenches simulate: the open-loop AC, a DC sweep over the full swing, an overdrive each way for slew, the CMFB loop and power-down. It then runs the fitted model in the gain of -2 testbench and prints its 0.1% settling against that of the transistors (row model_agreement), THD at 10 kHz and 800 mVpp (stretch row thd), and the model's loop phase margin (own row model_loop_phase_margin). The equations, the fit and the model's limits are described in doc/datasheet.md under Behavioural model. `make agree` prints the transistors and the model side by side at the five CI corners, and `make thd` writes the THD sweep to doc/thd.md.

The measurement code is the Python package rajo/ (raw files, settling time, crossover and phase margin, worst-of selection, THD, and the model fit), tested by tests/test_measure.py and tests/test_fit.py in `make test`.

## Use

The sign-off tool `signoff` must be installed on the machine, with ngspice 45, OpenVAF, xschem, Magic, Netgen, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending. The Python code runs in an environment that `make venv` builds under build/ with pytest, klayout, numpy and matplotlib from PyPI.

```
make sim CORNER=tt     # every testbench and the model bench at one corner (tt, ss or ff)
make test              # the measurement and rule tests, then the whole sign-off, as CI runs it
```

`make` alone netlists the xschem schematics into build/. `make layout`, `make drc`, `make lvs` and `make pex` build and check the drawn blocks, and `make rules` and `make rules-test` run the rule script and its tests. `make mc SEED=7` runs the mismatch rows with another draw of samples, `make wake CORNER=ss` runs the wake-up testbench alone, `make crossings` runs every testbench at the crossings, and `make nodeset` rewrites the nodesets. A block-level deck of benches/blocks runs by hand with `make block BENCH=ota_op CELLS="rajo_ota1 rajo_ota2" CORNER=ss`.

`make model` compiles the Verilog-A model, `make agree` compares it with the transistors, and `make thd` records its THD sweep. `make datasheet` runs every testbench at the five CI corners on the extracted and the schematic views, the crossings and the mismatch rows (9 minutes on 8 cores), then draws the figures in doc/figures and writes the tables of doc/datasheet.md. `make schematics` exports the four schematics to doc/schematics, and needs xvfb and imagemagick from Debian.

## Files

| Path | Contents |
|---|---|
| xschem/ | the four leaf cells, xschem schematics drawn with wires |
| spice/rajo.spice | the top level, which only wires the leaves |
| layout/ | the Magic Tcl scripts of the drawn blocks and the plot script |
| model/rajo.va | the Verilog-A model |
| rajo/ | the measurement package, the model fit, the model bench and the agreement tables |
| benches/ | the macro's testbenches, plain ngspice decks run by signoff, and the block testbenches of the drawn blocks |
| benches/model/ | the decks of the model bench, run on the transistors and on the model beside the sign-off's step testbench |
| benches/lib/ | the gain of -2 network, the well forward bias measurement and the generated nodesets |
| benches/blocks/ | block-level decks with ideal test fixtures, run by hand |
| tools/ | the rule script, the n-well capacitance script, the nodeset generator, and the datasheet's plot and table scripts |
| mk/ | the makefile parts for layout, rules, nodesets, measurement tests, the model, the datasheet and the schematic export |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | the tests of the rule script, the measurement package and the model fit, and in tests/cases the planted faults and the configuration of the crossings |
| doc/ | the datasheet with its figures and schematics, the model's THD table, design review, design failures, attempts at missed limits and the layout plots |
