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
| rajo_bias | weak-inversion beta multiplier over a 45 kOhm rppd with a start-up latch that switches itself off, cascoded reference legs for vbp, vbt, vbpc, vbn and vbnc, the rppd divider for vcm, the pd inverter and the power-down switches | 28.5 uA (bias_op) |
| rajo_ota1 | PMOS input pair (56u/0.7u) in its own well, a tail of six unit devices with five of them on the tailwell n-well, NMOS folding sinks of 128 um2 and cascoded PMOS top sources of 64 um2 | 38.5 uA (ota_op) |
| rajo_ota2 | NMOS common source with a PMOS load of 50 uA per side, and a 1.1 pF cap_cmim in series with a 3.7 kOhm rppd from the output to o1 | 101 uA (ota_op) |
| rajo_cmfb | for each output a sense PMOS with its well on the output against a reference PMOS with its well at vcm, each pair with its own 7.5 uA tail and 10 kOhm source resistors, the sense current against a mirror of the reference current into a 58 kOhm rppd load from vdd, a replica of the first stage's balance that sets the resting drop, a clamp on the drop, and a wake-up detector with hysteresis and no latch | 42 uA (cmfb_dc) |

The first stage balances only at one tailwell drop, which follows absolute temperature (136 mV at tt, 121 mV at ss, 155 mV at ff). The CMFB takes its resting drop from a replica of that balance, so its error at rest stays within 4.5 mV of drop at the three corners, and its gain of 0.7 from output common mode to drop corrects the rest. While either output is below about 0.25 V the CMFB pairs are off, tailwell is at vdd and the first stage lifts the outputs. Sense and reference devices, cascodes and clamp are described beside each device in the schematics.

## Results

Every figure below is from the schematics with estimated wire and well loads (no layout is drawn yet), as printed by `signoff run signoff/rajo.toml`, the run that CI makes, at each corner (tt: 1.2 V, 27 C; ss: 1.08 V, -20 C, wcs passives; ff: 1.32 V, 85 C, bcs passives). The mismatch rows use 30 samples at tt.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| DC gain (dB) | at least 60 | 77.6 | 78.5 | 69.3 |
| Unity-gain frequency (MHz) | at least 15 | 27.4 | 21.2 | 35.4 |
| Phase margin (deg) | at least 55 | 74.0 | 73.9 | 72.2 |
| CMFB phase margin (deg) | at least 50 | 74.3 | 76.4 | 70.4 |
| 0.1% settling, 400 mV step (ns) | at most 300 | 137.4 | 167.5 | 145.7 |
| Output common mode error (mV) | at most 25 | 10.8 | 13.8 | 5.1 |
| Output common mode error, 30 samples (mV) | at most 40 | 29.8 | | |
| Input offset sigma, 30 samples (mV) | at most 3 | 0.76 | | |
| Input noise, 20 Hz to 20 kHz (uVrms) | at most 20 | 15.7 | 14.6 | 16.9 |
| Wake-up (us) | at most 2 | 1.04 | 1.51 | 0.78 |
| Power-down current (nA) | at most 500 at ff | 18.0 | 1.6 | 373.9 |
| Supply power (uW) | at most 400 at tt | 251.7 | | |
| Well forward bias, swing testbench (mV) | at most 300 | 262.0 | 250.5 | 287.4 |
| Bias start-up, 1 us and 100 us ramps (us) | at most 2 | 0.51, 0 | 1.85, 0 | 0.22, 0 |
| Model against transistors (%) | at most 15 | not built | | |

The stretch row on power-down current at 27 C (50 nA) is met at 18.0 nA. THD comes from the model, which is not built yet. Two rows of the project's own hold the well forward bias of the startup testbench (at most 252 mV) and of the wake testbench (at most 235 mV) to 300 mV as well.

The operating points of the closed-loop testbenches are found by ngspice's transient fallback, because Newton iteration from its default start does not converge on the whole macro. signoff notes this for each such testbench. The wake, startup and step testbenches fail when the outputs do not end at their intended levels.

## Crossings

`make crossings` runs every testbench on the schematics at six corners that the specification's ranges allow beyond the three of sign-off (configuration tests/cases/crossings.toml, outside CI). The figures below are from that run. At ff at -20 C and 1.08 V, at ss at -20 C and 1.32 V, and at ff at 85 C and 1.32 V with wcs passives every row is met. Three crossings miss rows, and they stand in signoff/pending.

| Crossing | Failure | Cause |
|---|---|---|
| ss, 1.08 V, 85 C, wcs | output common mode 62.8 mV from vdd/2, so wake-up and start-up fail too | the vbp reference leg of rajo_bias runs out of headroom, a unit at vbp carries 6% less than a unit at vbn, and the CMFB replica gives 40 mV too little drop |
| ff, 1.08 V, 85 C, bcs | output common mode 52.3 mV from vdd/2, wake-up and start-up | the same |
| ss, 1.08 V, -20 C, bcs | outputs held at the rail after overdrive (531 mV), start-up 4.7 us | the CMFB clamp is only 3 mV above the drop that the first stage needs to leave the rail |

The vbp leg's NMOS cascode is also 17 mV short of saturation at tt. The causes, and a replica that was tried and removed, are written up in doc/failures and doc/attempts.

## Planted faults

Each fault is a patch in tests/cases that signoff applies to a copy of the project. Both are caught in CI.

| Fault | Patch | Caught by |
|---|---|---|
| sense and reference wells of the CMFB swapped, so the common-mode feedback turns positive | fault_cmfb_wells_swapped.patch | output_cm |
| Miller capacitors wired straight to o1, which shorts the nulling resistors | fault_nulling_resistor_shorted.patch | phase_margin (35 deg at tt) |

## Use

The sign-off tool `signoff` must be installed on the machine, with ngspice 45, xschem and the IHP SG13G2 PDK under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

```
make sim CORNER=tt     # every testbench at one corner (tt, ss or ff)
make test              # the whole sign-off, as CI runs it
```

`make` alone netlists the xschem schematics into build/. `make mc SEED=7` runs the mismatch rows with another draw of samples, `make wake CORNER=ss` runs the wake-up testbench alone, and `make crossings` runs every testbench at the crossings. A block-level deck of benches/blocks runs by hand with `make block BENCH=ota_op CELLS="rajo_ota1 rajo_ota2" CORNER=ss`.

## Files

| Path | Contents |
|---|---|
| xschem/ | the four leaf cells, hand-written xschem schematics |
| spice/rajo.spice | the top level, which only wires the leaves |
| benches/ | the macro's testbenches, plain ngspice decks run by signoff |
| benches/blocks/ | block-level decks with ideal test fixtures, run by hand |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/cases/ | the planted faults and the configuration of the crossings |
| doc/ | design review, design failures and attempts at missed limits |
