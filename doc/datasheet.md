# RAJO fully differential amplifier

RAJO is a fully differential amplifier hard macro for IHP SG13G2, built as the loop-filter amplifier of a hearing-aid audio codec. It runs from one analog rail of 1.08 V to 1.32 V (1.2 V nominal) between -20 C and 85 C. The first stage is a folded cascode with a PMOS input pair. It drives a common-source second stage, which is compensated on each side by a Miller capacitor in series with a nulling resistor. A body-driven continuous-time CMFB holds the output common mode at half the supply. Its PMOS sense devices carry the outputs on their n-wells and matched reference devices carry vdd/2 on theirs, and the current of the reference side sets the voltage of the n-well under the first stage's PMOS tail. A self-biased constant-gm generator feeds every block, and one power-down input pulls every internal node to a rail.

The macro has no trim and no digital control besides power-down. It is used in a closed loop, and it was verified in the gain of -2 network described under Application.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | analog supply, 1.08 V to 1.32 V |
| vss | supply | ground |
| inp | input | non-inverting input, outp rises with inp |
| inn | input | inverting input |
| outp | output | non-inverting output |
| outn | output | inverting output |
| pd | input | power-down, active high, CMOS levels of vdd |

The subcircuit is `rajo vdd vss inp inn outp outn pd` (spice/rajo.spice). pd has no internal pull and must always be driven.

## Block diagram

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

| Block | Function |
|---|---|
| rajo_bias | weak-inversion beta multiplier over a 45 kOhm rppd with a self-disabling start-up latch, the bias voltages of every block, the vcm divider at vdd/2, the pd inverter, and a power-down switch on every stack and midpoint |
| rajo_ota1 | PMOS input pair in its own well, a tail of six unit devices with five on the tailwell n-well, NMOS folding sinks and PMOS cascoded top sources |
| rajo_ota2 | NMOS common source with a PMOS load on each side, a 1.1 pF cap_cmim in series with a 6.9 kOhm rppd from each output to o1, and a rail release that feeds o1 from vbt while both outputs are high |
| rajo_cmfb | for each output a sense PMOS with its well on the output against a reference PMOS with its well at vcm, a mirror into a resistor load that sets the tailwell drop, a replica of the first stage's balance that sets the resting drop, a clamp on the drop, and low-output detectors |

The first stage balances at one tailwell drop, which follows absolute temperature. The CMFB takes its resting drop from a replica of that balance and corrects the remaining common-mode error with a gain of about 0.7 from output common mode to drop. While either output is below about 0.2 V its sense pair is starved, the clamp gate is pulled to vdd, and tailwell goes to vdd, so the first stage lifts both outputs. While both outputs are high the second stage's rail release pulls them down, whatever drop the CMFB gives.

## Application

### Supply

vdd is the only supply. Every bias current is derived from the internal beta multiplier, and no external reference or bias current is needed. Supply ramps of 1 us and 100 us with pd low were simulated, and in both the bias generator starts by itself (row `bias_startup`).

### Output common mode

The output common mode is regulated to vcm, which an rppd divider in rajo_bias sets to vdd/2. vcm is not a pin, and the outputs follow half of the supply. The stage that follows RAJO must accept a common mode of vdd/2 within the limit of row `output_cm`.

### Network and load

Every row of the specification was simulated in the following application, which is benches/lib/gain2.spice:

| Element | Value |
|---|---|
| source resistance, each side | 1 kOhm |
| input resistor, each side | 50 kOhm rppd (w = 1 um, l = 193.19 um) |
| feedback resistor, each side | 100 kOhm rppd (w = 1 um, l = 386.65 um) |
| load, each output to vss | 1 pF cap_cmim (25.8 um by 25.8 um) |
| source common mode | 0.3 V, which puts the inputs near 0.4 V |
| full scale | 800 mVpp differential output |

The input pair is PMOS, so the input common mode must stay low. With sources at 0.3 V and the outputs at vdd/2, the network holds the inputs near 0.4 V. Other networks, larger loads or another source common mode were not simulated. A network with higher resistance puts the pole of the input pair's gate capacitance lower and takes phase margin from the gain of -2 loop (row `loop_phase_margin`).

### Power-down and wake-up

While pd is high, every stack and midpoint of the bias generator is switched to a rail, the vcm divider is off, and both outputs are pulled to vss by the second stage. The supply current is then leakage (rows `power_down_current` and `power_down_current_27c`). The inputs may stay driven during power-down, as they are in the testbenches.

When pd falls, the macro wakes up in the following sequence:

1. The pd inverter raises pdb and the start-up latch kicks the beta multiplier, then switches itself off.
2. The bias voltages come up and the first and second stages start with both outputs at vss.
3. While an output is below the detector trip of about 0.2 V, the CMFB clamp holds tailwell at vdd and the first stage lifts both outputs.
4. Once both outputs are high the rail release pulls them down, and the CMFB takes over the common mode.

Wake-up is specified from the release of pd until the differential output is within 1 mV and the common mode within 10 mV of their final values (row `wake_up`, bias start-up included). The testbench drives pd through 1 kOhm with a 1 ns edge and holds an input for 200 mV of differential output.

## Electrical characteristics

The tables below are written by tools/datasheet.py from the runs of `make datasheet`. Each row of the specification is given at each corner at which the sign-off judges it, in three views:

| View | Netlists | Run |
|---|---|---|
| Model | the Verilog-A model fitted at the corner by the model testbench (model.json of its run) | the extracted run |
| Schematic | all four blocks from their xschem schematics | `signoff sim signoff/rajo.toml BENCHES model --corner tt,ss,ff,ss_hot,ff_hot_low --samples 0 --schematic --out build/datasheet/schematic` |
| Extracted | rajo_ota1 and rajo_cmfb from their extracted layouts with n-well capacitance (`make pex`), rajo_bias and rajo_ota2 from their schematics | `signoff sim signoff/rajo.toml BENCHES model --corner tt,ss,ff,ss_hot,ff_hot_low --samples 0 --out build/datasheet/extracted` |

BENCHES is the Makefile's list of testbenches (openloop cmloop step idle noise wake pdcur swing startup). The crossings run is `signoff sim tests/cases/crossings.toml BENCHES model --corner ff_cold_low,ss_cold_high,ss_bcs,ff_wcs,ss_hot_typ --samples 0 --out build/datasheet/crossings`, and the mismatch run is `signoff sim signoff/rajo.toml idle swing --corner tt --out build/datasheet/mismatch`, which draws the 30 samples of each mismatch row with the sign-off's fixed seeds. Both use the extracted view. Every testbench uses the network and load of Application, with pd low unless it tests power-down.

<!-- results begin -->
Generated by tools/datasheet.py from `make datasheet` at commit 0579c0a, with no uncommitted changes.

### Corners

| Corner | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| ss | ss | 1.08 | -20 | wcs |
| ff | ff | 1.32 | 85 | bcs |
| ss_hot | ss | 1.08 | 85 | wcs |
| ff_hot_low | ff | 1.08 | 85 | bcs |

### Results at the sign-off corners

A figure outside its limit is marked (missed). A model cell is empty where the model makes no such figure, and the rows of the model bench other than the agreement are figures of the model alone.

| Parameter | Corner | Limit | Unit | Model | Schematic | Extracted |
|---|---|---|---|---|---|---|
| Open-loop DC differential gain, 1 pF per side (`dc_gain`) | tt | at least 60 | dB | 77.91 | 77.91 | 77.91 |
|  | ss |  |  | 78.97 | 78.97 | 78.97 |
|  | ff |  |  | 69.35 | 69.34 | 69.35 |
|  | ss_hot |  |  | 75.41 | 75.41 | 75.41 |
|  | ff_hot_low |  |  | 71.16 | 71.15 | 71.16 |
| Unity-gain frequency, 1 pF per side (`unity_gain_frequency`) | tt | at least 15 | MHz | 39.20 | 40.01 | 39.11 |
|  | ss |  |  | 28.25 | 28.70 | 28.22 |
|  | ff |  |  | 53.20 | 54.67 | 52.87 |
|  | ss_hot |  |  | 28.38 | 28.86 | 28.35 |
|  | ff_hot_low |  |  | 45.42 | 46.49 | 45.26 |
| Differential phase margin, 1 pF per side (`phase_margin`) | tt | at least 55 | deg | 93.55 | 97.54 | 93.74 |
|  | ss |  |  | 94.75 | 98.20 | 94.87 |
|  | ff |  |  | 88.87 | 93.45 | 89.22 |
|  | ss_hot |  |  | 94.72 | 98.28 | 94.86 |
|  | ff_hot_low |  |  | 89.34 | 93.58 | 89.55 |
| CMFB loop phase margin (`cmfb_phase_margin`) | tt | at least 50 | deg |  | 72.71 | 64.59 |
|  | ss |  |  |  | 75.28 | 68.66 |
|  | ff |  |  |  | 68.90 | 59.41 |
|  | ss_hot |  |  |  | 71.68 | 63.82 |
|  | ff_hot_low |  |  |  | 68.07 | 58.86 |
| 0.1% settling of a 400 mV differential output step in the gain of -2, typical corner (`settling_typical`) | tt | at most 300 | ns | 127.3 | 100.7 | 125.3 |
| 0.1% settling of a 400 mV differential output step in the gain of -2 (`settling`) | tt | at most 300 | ns | 127.3 | 100.7 | 125.3 |
|  | ss |  |  | 130.1 | 130.7 | 130.8 |
|  | ff |  |  | 112.4 | 111.8 | 112.4 |
|  | ss_hot |  |  | 125.7 | 126.7 | 126.2 |
|  | ff_hot_low |  |  | 117.0 | 115.9 | 116.9 |
| Output common mode from half the supply, worst over the full output swing and after overload (`output_cm`) | tt | at most 25 | mV |  | 5.637 | 4.763 |
|  | ss |  |  |  | 10.24 | 9.301 |
|  | ff |  |  |  | 13.41 | 14.43 |
|  | ss_hot |  |  |  | 17.25 | 16.26 |
|  | ff_hot_low |  |  |  | 11.22 | 10.08 |
| Input-referred noise of the amplifier from 20 Hz to 20 kHz, .noise estimate (`noise`) | tt | at most 20 | uVrms |  | 15.82 | 15.82 |
|  | ss |  |  |  | 14.76 | 14.76 |
|  | ff |  |  |  | 17.01 | 17.01 |
|  | ss_hot |  |  |  | 18.18 | 18.18 |
|  | ff_hot_low |  |  |  | 17.00 | 17.00 |
| Settling within 1 mV differential and 10 mV common mode after power-down is released, bias start-up included (`wake_up`) | tt | at most 2 | us |  | 1.124 | 1.246 |
|  | ss |  |  |  | 1.255 | 1.321 |
|  | ff |  |  |  | 1.083 | 1.145 |
|  | ss_hot |  |  |  | 1.149 | 1.311 |
|  | ff_hot_low |  |  |  | 1.032 | 1.173 |
| Supply current in power-down, fast corner, 85 C (`power_down_current`) | ff | at most 500 | nA |  | 291.1 | 289.3 |
| Supply power, typical, 1.2 V, 27 C (`power`) | tt | at most 400 | uW |  | 254.3 | 254.3 |
| Largest forward bias of any n-well, through power-up, power-down, wake-up, full swing and overload (`well_forward_bias`) | tt | at most 300 | mV |  | 231.7 | 249.4 |
|  | ss |  |  |  | 222.8 | 239.8 |
|  | ff |  |  |  | 239.7 | 236.6 |
|  | ss_hot |  |  |  | 232.2 | 239.3 |
|  | ff_hot_low |  |  |  | 230.7 | 228.1 |
| Bias settling after a supply ramp of 1 us and of 100 us (`bias_startup`) | tt (ramp_us=1) | at most 2 | us |  | 0.2739 | 0.4605 |
|  | tt (ramp_us=100) |  |  |  | 0.000 | 0.000 |
|  | ss (ramp_us=1) |  |  |  | 0.4927 | 0.5941 |
|  | ss (ramp_us=100) |  |  |  | 0.000 | 0.000 |
|  | ff (ramp_us=1) |  |  |  | 0.08379 | 0.1842 |
|  | ff (ramp_us=100) |  |  |  | 0.000 | 0.000 |
|  | ss_hot (ramp_us=1) |  |  |  | 0.4915 | 0.6937 |
|  | ss_hot (ramp_us=100) |  |  |  | 0.000 | 0.000 |
|  | ff_hot_low (ramp_us=1) |  |  |  | 0.1203 | 0.3434 |
|  | ff_hot_low (ramp_us=100) |  |  |  | 0.000 | 0.000 |
| Model against transistors on 0.1% settling time (`model_agreement`) | tt | at most 15 | % |  | 0.3479 | 1.575 |
|  | ss |  |  |  | 0.05092 | 0.5391 |
|  | ff |  |  |  | 0.04815 | 0.05722 |
|  | ss_hot |  |  |  | 0.2281 | 0.3837 |
|  | ff_hot_low |  |  |  | 0.1642 | 0.05005 |
| THD for 800 mVpp differential output at 10 kHz, from the model (`thd`) | tt | at most -80 (stretch) | dB | -118.6 |  |  |
|  | ss |  |  | -118.9 |  |  |
|  | ff |  |  | -104.0 |  |  |
|  | ss_hot |  |  | -111.0 |  |  |
|  | ff_hot_low |  |  | -100.3 |  |  |
| Supply current in power-down, 27 C (`power_down_current_27c`) | tt | at most 50 (stretch) | nA |  | 13.29 | 13.07 |
| Largest forward bias of any n-well after a supply ramp of 1 us and of 100 us (`startup_well_forward_bias`) | tt (ramp_us=1) | at most 300 | mV |  | 178.6 | 179.6 |
|  | tt (ramp_us=100) |  |  |  | 166.5 | 166.9 |
|  | ss (ramp_us=1) |  |  |  | 191.1 | 217.3 |
|  | ss (ramp_us=100) |  |  |  | 168.4 | 169.9 |
|  | ff (ramp_us=1) |  |  |  | 200.5 | 209.7 |
|  | ff (ramp_us=100) |  |  |  | 180.1 | 180.3 |
|  | ss_hot (ramp_us=1) |  |  |  | 201.8 | 202.6 |
|  | ss_hot (ramp_us=100) |  |  |  | 184.5 | 184.9 |
|  | ff_hot_low (ramp_us=1) |  |  |  | 198.1 | 204.9 |
|  | ff_hot_low (ramp_us=100) |  |  |  | 182.2 | 182.5 |
| Largest forward bias of any n-well through wake-up from power-down (`wake_well_forward_bias`) | tt | at most 300 | mV |  | 178.8 | 179.1 |
|  | ss |  |  |  | 163.4 | 164.2 |
|  | ff |  |  |  | 198.4 | 198.6 |
|  | ss_hot |  |  |  | 202.2 | 202.5 |
|  | ff_hot_low |  |  |  | 195.7 | 195.8 |
| Phase margin of the gain of -2 loop with 1 pF per side (`loop_phase_margin`) | tt | at least 55 | deg | 65.99 | 67.35 | 66.14 |
|  | ss |  |  | 69.64 | 71.02 | 69.79 |
|  | ff |  |  | 61.30 | 62.71 | 61.51 |
|  | ss_hot |  |  | 69.39 | 70.79 | 69.55 |
|  | ff_hot_low |  |  | 62.00 | 63.40 | 62.21 |
| Phase margin of the gain of -2 loop on the model fitted at the corner, 1 pF per side (`model_loop_phase_margin`) | tt | at least 55 | deg | 65.99 |  |  |
|  | ss |  |  | 69.64 |  |  |
|  | ff |  |  | 61.30 |  |  |
|  | ss_hot |  |  | 69.39 |  |  |
|  | ff_hot_low |  |  | 62.00 |  |  |

### Crossings

Extracted view, at the corners of tests/cases/crossings.toml.

| Corner | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ff_cold_low | ff | 1.08 | -20 | bcs |
| ss_cold_high | ss | 1.32 | -20 | wcs |
| ss_bcs | ss | 1.08 | -20 | bcs |
| ff_wcs | ff | 1.32 | 85 | wcs |
| ss_hot_typ | ss | 1.08 | 85 | typical |

| Parameter | Limit | Unit | ff_cold_low | ss_cold_high | ss_bcs | ff_wcs | ss_hot_typ |
|---|---|---|---|---|---|---|---|
| Open-loop DC differential gain, 1 pF per side (`dc_gain`) | at least 60 | dB | 78.80 | 80.16 | 78.64 | 67.78 | 75.25 |
| Unity-gain frequency, 1 pF per side (`unity_gain_frequency`) | at least 15 | MHz | 45.12 | 34.29 | 37.51 | 42.03 | 32.34 |
| Differential phase margin, 1 pF per side (`phase_margin`) | at least 55 | deg | 90.44 | 96.20 | 88.26 | 94.90 | 91.63 |
| CMFB loop phase margin (`cmfb_phase_margin`) | at least 50 | deg | 63.79 | 69.14 | 64.14 | 64.10 | 61.34 |
| 0.1% settling of a 400 mV differential output step in the gain of -2 (`settling`) | at most 300 | ns | 116.9 | 121.0 | 120.4 | 111.5 | 105.4 |
| Output common mode from half the supply, worst over the full output swing and after overload (`output_cm`) | at most 25 | mV | 10.84 | 10.23 | 13.26 | 20.34 | 22.38 |
| Input-referred noise of the amplifier from 20 Hz to 20 kHz, .noise estimate (`noise`) | at most 20 | uVrms | 13.77 | 14.73 | 14.67 | 17.06 | 18.12 |
| Settling within 1 mV differential and 10 mV common mode after power-down is released, bias start-up included (`wake_up`) | at most 2 | us | 1.331 | 1.331 | 1.087 | 1.452 | 1.218 |
| Largest forward bias of any n-well, through power-up, power-down, wake-up, full swing and overload (`well_forward_bias`) | at most 300 | mV | 238.2 | 256.1 | 258.0 | 213.8 | 242.4 |
| Bias settling after a supply ramp of 1 us and of 100 us (`bias_startup`), ramp_us=1 | at most 2 | us | 0.3556 | 0.6106 | 0.4330 | 0.3393 | 0.6225 |
| Bias settling after a supply ramp of 1 us and of 100 us (`bias_startup`), ramp_us=100 | at most 2 | us | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| Model against transistors on 0.1% settling time (`model_agreement`) | at most 15 | % | 0.6521 | 0.7234 | 0.9237 | 0.8769 | 21.60 (missed) |
| THD for 800 mVpp differential output at 10 kHz, from the model (`thd`) | at most -80 (stretch) | dB | -117.5 | -124.4 | -117.6 | -104.2 | -110.2 |
| Largest forward bias of any n-well after a supply ramp of 1 us and of 100 us (`startup_well_forward_bias`), ramp_us=1 | at most 300 | mV | 154.1 | 221.5 | 216.5 | 198.7 | 208.1 |
| Largest forward bias of any n-well after a supply ramp of 1 us and of 100 us (`startup_well_forward_bias`), ramp_us=100 | at most 300 | mV | 153.2 | 160.3 | 175.6 | 168.6 | 190.3 |
| Largest forward bias of any n-well through wake-up from power-down (`wake_well_forward_bias`) | at most 300 | mV | 154.0 | 160.5 | 176.8 | 184.8 | 208.0 |
| Phase margin of the gain of -2 loop with 1 pF per side (`loop_phase_margin`) | at least 55 | deg | 62.61 | 69.15 | 63.69 | 68.02 | 66.62 |
| Phase margin of the gain of -2 loop on the model fitted at the corner, 1 pF per side (`model_loop_phase_margin`) | at least 55 | deg | 62.44 | 69.01 | 63.53 | 67.84 | 66.45 |

### Mismatch

Extracted view at tt, with the sign-off's fixed draw of samples.

| Parameter | Statistic | Limit | Unit | Extracted |
|---|---|---|---|---|
| Output common mode from half the supply under mismatch, before any trim (`output_cm_mismatch`) | worst of 30 samples | at most 40 | mV | 26.53 |
| Input offset sigma, before any trim (`offset_sigma`) | sigma of 30 samples | at most 3 | mV | 0.8637 |
| Sigma of the signed output common mode from half the supply at zero differential, under mismatch (`output_cm_sigma`) | sigma of 30 samples | at most 13 | mV | 9.950 |

### Model parameters

Fitted by the model bench at each corner of the extracted run from that corner's block runs.

| Parameter | tt | ss | ff | ss_hot | ff_hot_low |
|---|---|---|---|---|---|
| DC gain (`a0`) | 7862 | 8883 | 2933 | 5895 | 3613 |
| dominant pole (kHz) (`fp1`) | 3.59 | 2.47 | 12.40 | 3.68 | 9.39 |
| second pole (MHz) (`fp2`) | 73.6 | 56.4 | 107.5 | 57.4 | 94.7 |
| third pole (MHz) (`fp3`) | 173.6 | 166.9 | 142.6 | 152.2 | 152.9 |
| nulling zero (MHz) (`fz`) | 31.3 | 26.8 | 38.0 | 26.2 | 39.0 |
| feed-forward zero (MHz) (`fzf`) | -324.1 | -297.7 | -349.0 | -287.6 | -335.9 |
| differential slew rate (V/us) (`sr`) | 16.9 | 10.1 | 28.7 | 15.1 | 25.4 |
| c3 (uV/V3) (`c3`) | 8.93 | 8.37 | 50.83 | 18.09 | 67.51 |
| c5 (uV/V5) (`c5`) | 7.75 | 8.19 | 26.47 | 33.47 | 94.71 |
| common-mode loop gain (`acm`) | 45.6 | 26.0 | 77.2 | 32.6 | 42.2 |
| common-mode loop pole (kHz) (`fcm`) | 43.5 | 56.4 | 33.8 | 52.2 | 58.8 |
| common-mode offset (mV) (`cm0`) | -2.19 | 2.23 | -14.41 | 8.58 | 3.22 |
| common-mode shift (mV/V2) (`cm2`) | 43.9 | 44.7 | 37.0 | 48.5 | 43.4 |
| input capacitance (fF) (`cin`) | 255 | 240 | 273 | 244 | 268 |
| supply current (uA) (`idd`) | 211.9 | 145.5 | 310.2 | 207.5 | 282.4 |
| power-down current (nA) (`ipd`) | 13.3 | 1.5 | 289.3 | 20.5 | 244.6 |

### Area

Bounding box of each drawn block's top cell, as built by make layout. Area is reported and not judged.

| Block | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| rajo_ota1 | 53.32 | 65.29 | 3481 |
| rajo_cmfb | 72.88 | 194.16 | 14150 |

<!-- results end -->

## Typical curves

Every curve is drawn by tools/plots.py from the waveforms that the testbenches write in the extracted run of `make datasheet` (`signoff sim signoff/rajo.toml BENCHES model --corner tt,ss,ff,ss_hot,ff_hot_low --samples 0 --out build/datasheet/extracted`). The view is rajo_ota1 and rajo_cmfb extracted, with rajo_bias and rajo_ota2 from their schematics, unless a caption names the model.

![Open-loop gain and phase](figures/openloop.png)

*Figure 1. Open-loop differential gain (outp - outn)/(inp - inn) between the macro's pins inside the closed gain of -2 network, 1 pF per side. Extracted view, openloop testbench at tt, ss and ff of the extracted run of make datasheet. The dashed trace is the Verilog-A model fitted at tt, from the model testbench's open-loop run of it in the same run.*

![400 mV step](figures/step.png)

*Figure 2. Differential output for a 400 mV output step in the gain of -2, and its distance from the final value with the 0.1% band. The solid trace is the extracted view (step testbench at tt of the extracted run of make datasheet). The dashed trace is the Verilog-A model fitted at tt (step_model.raw of the model testbench at tt in the same run), aligned in time on that testbench's own transistor step at its midpoint.*

![Output common mode over the full swing](figures/swing.png)

*Figure 3. Output common mode from vdd/2 against differential output during the slow full-swing ramp (10 us from -400 mV to +400 mV), with the limit of row `output_cm`. Extracted view, swing testbench at tt, ss and ff of the extracted run of make datasheet.*

![Input-referred noise density](figures/noise.png)

*Figure 4. Input-referred noise density of the macro alone (noiseless network) from 10 Hz to 100 kHz, with the 20 Hz to 20 kHz band of row `noise` shaded. Extracted view, noise testbench at tt, ss and ff of the extracted run of make datasheet.*

![Wake-up from power-down](figures/wake.png)

*Figure 5. pd and both outputs after the release of pd with an input held for 200 mV of differential output, with the limit of row `wake_up`. Extracted view, wake testbench at tt and ss of the extracted run of make datasheet.*

## Layout

rajo_ota1 and rajo_cmfb are drawn by the Magic scripts in layout/ and built by `make layout`. rajo_bias and rajo_ota2 are not drawn yet, and every result above uses their schematics. The input pair, the folding sinks and the top sources of the first stage are common-centroid arrays with dummies at their ends, as are the sense and reference devices and the mirror of the CMFB. The tail devices on tailwell sit in an n-well with its own tap, the input pair in a well at its common source, and every well that carries a signal has a guard ring. Every port and inner net is labelled in the top cell. The area of each drawn block is given in the Area table above.

![rajo_ota1 layout](rajo_ota1_layout.png)

*Figure 6. rajo_ota1 layout, drawn by `make layout-png` from build/layout/rajo_ota1.gds.*

![rajo_cmfb layout](rajo_cmfb_layout.png)

*Figure 7. rajo_cmfb layout, drawn by `make layout-png` from build/layout/rajo_cmfb.gds.*

## Schematics

The schematics of the four blocks are exported from xschem. The reason for each device size is written beside the device.

| Block | Schematic |
|---|---|
| rajo_bias | [schematics/rajo_bias.png](schematics/rajo_bias.png) |
| rajo_ota1 | [schematics/rajo_ota1.png](schematics/rajo_ota1.png) |
| rajo_ota2 | [schematics/rajo_ota2.png](schematics/rajo_ota2.png) |
| rajo_cmfb | [schematics/rajo_cmfb.png](schematics/rajo_cmfb.png) |

## Behavioural model

model/rajo.va holds the module `rajo_va` with the macro's pins (vdd, vss, inp, inn, outp, outn, pd). `make model` compiles it with OpenVAF into build/model/rajo.osdi, which ngspice loads with `osdi` (signoff/rajo.toml lists it for every testbench). An instance replaces the transistor macro as follows, here with part of the parameters fitted at tt in the extracted run of make datasheet.

```
.model rajo_fit rajo_va a0=7863 fp1=3590 fp2=73.6e6 fp3=174e6 fz=31.3e6 fzf=-324e6 sr=16.9e6 ...
.subckt rajo vdd vss inp inn outp outn pd
nmodel vdd vss inp inn outp outn pd rajo_fit
.ends
```

### Equations

The model has four internal states: the first-stage output x, the differential output y after the second and third poles and the two zeros, an intermediate state between them, and the output common mode c. With vid = v(inp) - v(inn) - vos, wu = 2 pi a0 fp1 and vsat = sr/wu,

| Part | Equation |
|---|---|
| first stage, slew limited | dx/dt = wu (vsat tanh(vid/vsat) - h(x)) |
| gain against swing | h(x) = x/a0 + c2 x^2 + c3 x^3 + c4 x^4 + c5 x^5, continued by its tangent beyond vodmax |
| second pole and nulling zero | q + (dq/dt)/(2 pi fp2) = x + (dx/dt)/(2 pi fz) |
| third pole and feed-forward zero | y + (dy/dt)/(2 pi fp3) = q + (dq/dt)/(2 pi fzf) |
| common-mode loop | c + (dc/dt)/(2 pi fcm (1 + acm)) = vdd/2 + cm0 + cm2 y^2 |
| outputs | outp = c + y/2 and outn = c - y/2, each through rout |
| inputs | cin from each input to vss |
| supply | idd while active and ipd in power-down |

h(x) is the input that holds the output at x, so the small-signal gain at a differential output y is 1/h'(y). A negative zero lies in the right half plane. The feed-forward zero, through the gate-drain capacitance of the output devices, lies there at every corner. Power-down is a continuous switch, on = 1/(1 + exp((v(pd) - vdd/2)/vpdw)), which scales every drive term, pulls x, c and both outputs to vss, and switches the supply current from idd to ipd. The model has no cross, timer, transition or delay, because OpenVAF models are continuous-time only.

### Fit

The model bench (`model` in signoff/rajo.toml, rajo/modelbench.py with its decks in benches/model) takes every parameter from block runs that it makes itself at the corner that the sign-off gives it, through that corner's models and netlists. It shares nothing with the other testbenches and keeps no result between runs.

| Parameters | Block run | Fit |
|---|---|---|
| a0, fp1 | open-loop AC in the gain of -2 network, 1 pF per side | gain below 10 Hz, and its -3 dB point |
| fp2, fp3, fz, fzf | the same | least squares on the log of the complex response from 1/20 to 3 times the unity-gain frequency, three times the weight below half of it, from four starts with the zeros on either side |
| cin | the same, with the current into each input | imaginary part of the input admittance from 1 MHz to 10 MHz |
| vos, c2 to c5 | DC sweep of the gain of -2 over a differential output of +-0.45 V | polynomial of the input between the pins against the output |
| cm0, cm2 | the same | quadratic of the output common mode against the output |
| idd | the same, at zero output | |
| sr | an overdrive each way from 200 mV of output, towards 1 V beyond the rails | slope between +100 mV and -100 mV, the mean of both edges |
| acm, fcm | CMFB loop by double injection at tailwell | loop gain at 100 Hz, and the pole of a one-pole loop with the same crossover |
| ipd | 2 us with pd high | supply current at the end |

The extra weight falls where the gain of -2 loop crosses unity (near a quarter of the unity-gain frequency), because the settling follows that band. In the runs of make datasheet the fitted response is within 0.005 dB and 0.03 deg of the transistors' there, and the model's open-loop unity-gain frequency and phase margin are within 1% and 0.4 deg of theirs.

The bench then runs the model in the same testbenches: the open-loop AC, and 800 mVpp at 10 kHz for THD. For the 400 mV step and the gain of -2 loop by double injection it runs the sign-off's own step testbench (benches/step.sp) as it is, on the transistors and on the model, with only the macro and its nodesets swapped for the view under test. It prints model.settle_error_pct, the distance of the model's 0.1% settling time from that of the transistors at the corner, which row `model_agreement` holds to 15%, and model.thd_db for the stretch row `thd`. The project's own row `model_loop_phase_margin` holds the model's loop phase margin to 55 deg. The fitted parameters of every corner are listed in the Model parameters table above, and each run writes them with its figures to model.json in its folder.

`make agree` runs the bench at the five sign-off corners and prints the transistors' and the model's settling time, DC gain, unity-gain frequency, phase margin and loop phase margin side by side. `make thd` runs the model at 100 Hz, 1 kHz, 10 kHz and 20 kHz at the same corners, with the transistors at 10 kHz as a check, and writes doc/thd.md. The model's THD is flat with frequency, because its only nonlinearity is the static h(x), and the transistors give within 2.1 dB of it at 10 kHz.

The settling time counts the last exit from a band of 0.4 mV, so it jumps by about 20 ns when an extreme of the ringing crosses the band. At the crossing ss, 1.08 V, 85 C with typical passives the transistors' last undershoot is -0.39 mV and the model's -0.45 mV, and the agreement there is 21.6% against the 15% of the row (Crossings table). That case is listed as unmet with its analysis and three attempts in doc/attempts/model_agreement.md.

With the nulling resistors shorted (the fault `nulling_resistor_shorted_model` of signoff/rajo.toml), the fitted nulling zero moves from 31 MHz in the left half plane to 66 MHz in the right half plane at tt, and the model's loop phase margin falls below 55 deg at every corner, which fails row `model_loop_phase_margin`. The zero's positions are from rajo/fit.py run by hand on the open-loop responses of the model bench at tt, on a copy with the fault's patch and on the product.

### Limits of the model

The model holds for the network and load of Application, because its poles and zeros are fitted with that load. It has no noise, no mismatch, no wake-up dynamics of the bias generator and no well forward bias, and its output common mode follows the one-pole loop only. The outputs do not clip at the rails. Beyond vodmax the gain stays at its value at the edge of the fitted swing.

## Limits of use

**Outputs forced from outside.** An output pulled to vss from outside faster than about 50 ns forward biases its CMFB sense well by more than 0.3 V for up to 45 ns, until the low detector starves the sense pair. With a 100 Ohm switch and a 1 ns edge the forward bias reached 0.361 V at tt, 0.410 V at ss and 0.308 V at ff, on the schematic, in the ngspice runs of the second review recorded in doc/design_review.rst. Those decks were run by hand and are not kept in the project. A switch that resets or shorts the outputs from outside, such as the reset of an integrator, must therefore take longer than about 50 ns to pull an output down, or limit its current. An overdrive through the inputs stays within the limit of row `well_forward_bias`, which the swing testbench checks with overdrives both ways. No testbench forces an output.

**Held one-sided overdrive.** While an input overdrive is held that leaves the low output near the detector trip, the detector, its output bothb and the CMFB clamp switch on and off in a limit cycle with a period of about 0.15 us at tt (0.12 us at ff, schematic, from the same review runs), and the tailwell drop swings between 0 and 200 mV. The specification sets no requirement during an overdrive, and the output common mode is not regulated then. The tailwell drop stays below the 0.3 V limit on forward bias, and after the overdrive the macro recovers within the limits of rows `output_cm` and `wake_up`.

**Conditions not simulated.** The macro was verified only in the network and load of Application, within the supply and temperature range above, and without a trim. Output common-mode error under mismatch is given before any trim.
