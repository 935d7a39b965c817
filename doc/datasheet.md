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

Wake-up is specified from the release of pd until the differential output is within 1 mV and the common mode within 10 mV of their final values (row `wake_up`, bias start-up included). The testbench drives pd through 1 kOhm with a 1 ns edge and holds an input for 200 mV of differential output. The row is judged on devices without mismatch. With mismatch at ss and a full-scale output held, wake-up exceeds 2 us in some samples (3 of 30 at +400 mV and 4 of 30 at -400 mV, worst 2.58 us, extracted view at commit c64178f, in copies of the wake testbench run by hand and not kept).

## Electrical characteristics

The tables below are written by tools/datasheet.py from the runs of `make datasheet`. Each row of the specification is given at each corner at which the sign-off judges it, in three views:

| View | Netlists | Run |
|---|---|---|
| Model | the Verilog-A model fitted at the corner by the model testbench (model.json of its run) | the extracted run |
| Schematic | all four blocks from their xschem schematics | `signoff sim signoff/rajo.toml BENCHES model --corner tt,ss,ff,ss_hot,ff_hot_low --samples 0 --schematic --out build/datasheet/schematic` |
| Extracted | rajo_ota1 and rajo_cmfb from their extracted layouts with n-well capacitance (`make pex`), rajo_bias and rajo_ota2 from their schematics | `signoff sim signoff/rajo.toml BENCHES model --corner tt,ss,ff,ss_hot,ff_hot_low --samples 0 --out build/datasheet/extracted` |

BENCHES is the Makefile's list of testbenches (openloop cmloop step idle noise wake pdcur swing startup). The crossings run is `signoff sim tests/cases/crossings.toml BENCHES model --corner CROSSINGS --samples 0 --out build/datasheet/crossings`, where CROSSINGS is every corner of that file (ff_cold_low,ss_cold_high,ss_bcs,ff_wcs,ss_hot_typ,ss_hot_bcs), and the mismatch run is `signoff sim signoff/rajo.toml idle swing --corner tt --out build/datasheet/mismatch`, which draws the 30 samples of each mismatch row with the sign-off's fixed seeds. Both use the extracted view. Every testbench uses the network and load of Application, with pd low unless it tests power-down.

<!-- results begin -->
Generated by tools/datasheet.py from `make datasheet` at commit c64178f, with no uncommitted changes.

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
| Open-loop DC differential gain, 1 pF per side (`dc_gain`) | tt | at least 60 | dB | 77.90 | 77.91 | 77.91 |
|  | ss |  |  | 78.96 | 78.96 | 78.96 |
|  | ff |  |  | 69.34 | 69.34 | 69.35 |
|  | ss_hot |  |  | 75.38 | 75.38 | 75.38 |
|  | ff_hot_low |  |  | 71.18 | 71.17 | 71.18 |
| Unity-gain frequency, 1 pF per side (`unity_gain_frequency`) | tt | at least 15 | MHz | 39.21 | 40.02 | 39.11 |
|  | ss |  |  | 28.26 | 28.71 | 28.23 |
|  | ff |  |  | 53.20 | 54.67 | 52.86 |
|  | ss_hot |  |  | 28.39 | 28.87 | 28.35 |
|  | ff_hot_low |  |  | 45.42 | 46.49 | 45.26 |
| Differential phase margin, 1 pF per side (`phase_margin`) | tt | at least 55 | deg | 93.56 | 97.55 | 93.75 |
|  | ss |  |  | 94.78 | 98.23 | 94.91 |
|  | ff |  |  | 88.86 | 93.45 | 89.21 |
|  | ss_hot |  |  | 94.76 | 98.32 | 94.89 |
|  | ff_hot_low |  |  | 89.35 | 93.60 | 89.57 |
| CMFB loop phase margin (`cmfb_phase_margin`) | tt | at least 50 | deg |  | 73.26 | 64.86 |
|  | ss |  |  |  | 75.49 | 68.61 |
|  | ff |  |  |  | 68.80 | 58.81 |
|  | ss_hot |  |  |  | 72.05 | 63.88 |
|  | ff_hot_low |  |  |  | 68.04 | 58.40 |
| 0.1% settling of a 400 mV differential output step in the gain of -2, typical corner (`settling_typical`) | tt | at most 300 | ns | 127.3 | 100.7 | 125.3 |
| 0.1% settling of a 400 mV differential output step in the gain of -2 (`settling`) | tt | at most 300 | ns | 127.3 | 100.7 | 125.3 |
|  | ss |  |  | 130.2 | 130.8 | 130.9 |
|  | ff |  |  | 112.4 | 111.8 | 112.4 |
|  | ss_hot |  |  | 125.8 | 126.7 | 126.3 |
|  | ff_hot_low |  |  | 117.0 | 115.9 | 116.9 |
| Output common mode from half the supply, worst over the full output swing and after overload (`output_cm`) | tt | at most 25 | mV |  | 3.613 | 4.118 |
|  | ss |  |  |  | 4.672 | 3.861 |
|  | ff |  |  |  | 13.39 | 14.33 |
|  | ss_hot |  |  |  | 9.050 | 8.195 |
|  | ff_hot_low |  |  |  | 6.298 | 5.231 |
| Input-referred noise of the amplifier from 20 Hz to 20 kHz, .noise estimate (`noise`) | tt | at most 20 | uVrms |  | 15.82 | 15.82 |
|  | ss |  |  |  | 14.76 | 14.76 |
|  | ff |  |  |  | 17.01 | 17.01 |
|  | ss_hot |  |  |  | 18.19 | 18.19 |
|  | ff_hot_low |  |  |  | 17.00 | 17.00 |
| Settling within 1 mV differential and 10 mV common mode after power-down is released, bias start-up included (`wake_up`) | tt | at most 2 | us |  | 1.071 | 1.220 |
|  | ss |  |  |  | 1.167 | 1.244 |
|  | ff |  |  |  | 1.135 | 1.210 |
|  | ss_hot |  |  |  | 1.066 | 1.198 |
|  | ff_hot_low |  |  |  | 1.031 | 1.165 |
| Supply current in power-down, fast corner, 85 C (`power_down_current`) | ff | at most 500 | nA |  | 319.4 | 317.6 |
| Supply power, typical, 1.2 V, 27 C (`power`) | tt | at most 400 | uW |  | 259.4 | 259.3 |
| Largest forward bias of any n-well, through power-up, power-down, wake-up, full swing and overload (`well_forward_bias`) | tt | at most 300 | mV |  | 232.1 | 250.2 |
|  | ss |  |  |  | 223.2 | 241.2 |
|  | ff |  |  |  | 245.0 | 242.0 |
|  | ss_hot |  |  |  | 246.5 | 244.9 |
|  | ff_hot_low |  |  |  | 241.1 | 238.4 |
| Bias settling after a supply ramp of 1 us and of 100 us (`bias_startup`) | tt (ramp_us=1) | at most 2 | us |  | 0.3650 | 0.5269 |
|  | tt (ramp_us=100) |  |  |  | 0.000 | 0.000 |
|  | ss (ramp_us=1) |  |  |  | 0.4679 | 0.5960 |
|  | ss (ramp_us=100) |  |  |  | 0.000 | 0.000 |
|  | ff (ramp_us=1) |  |  |  | 0.06524 | 0.2147 |
|  | ff (ramp_us=100) |  |  |  | 0.000 | 0.000 |
|  | ss_hot (ramp_us=1) |  |  |  | 0.3618 | 0.5183 |
|  | ss_hot (ramp_us=100) |  |  |  | 0.000 | 0.000 |
|  | ff_hot_low (ramp_us=1) |  |  |  | 0.1020 | 0.2514 |
|  | ff_hot_low (ramp_us=100) |  |  |  | 0.000 | 0.000 |
| Model against transistors on 0.1% settling time (`model_agreement`) | tt | at most 15 | % |  | 0.3437 | 1.577 |
|  | ss |  |  |  | 0.04103 | 0.5280 |
|  | ff |  |  |  | 0.04996 | 0.05567 |
|  | ss_hot |  |  |  | 0.2269 | 0.3803 |
|  | ff_hot_low |  |  |  | 0.1655 | 0.05022 |
| THD for 800 mVpp differential output at 10 kHz, from the model (`thd`) | tt | at most -80 (stretch) | dB | -118.6 |  |  |
|  | ss |  |  | -119.0 |  |  |
|  | ff |  |  | -104.0 |  |  |
|  | ss_hot |  |  | -110.9 |  |  |
|  | ff_hot_low |  |  | -100.3 |  |  |
| Supply current in power-down, 27 C (`power_down_current_27c`) | tt | at most 50 (stretch) | nA |  | 15.22 | 14.99 |
| Largest forward bias of any n-well after a supply ramp of 1 us and of 100 us (`startup_well_forward_bias`) | tt (ramp_us=1) | at most 300 | mV |  | 190.7 | 192.6 |
|  | tt (ramp_us=100) |  |  |  | 199.4 | 200.7 |
|  | ss (ramp_us=1) |  |  |  | 191.2 | 218.5 |
|  | ss (ramp_us=100) |  |  |  | 175.0 | 176.2 |
|  | ff (ramp_us=1) |  |  |  | 188.3 | 199.4 |
|  | ff (ramp_us=100) |  |  |  | 210.8 | 212.1 |
|  | ss_hot (ramp_us=1) |  |  |  | 216.3 | 220.1 |
|  | ss_hot (ramp_us=100) |  |  |  | 230.5 | 231.3 |
|  | ff_hot_low (ramp_us=1) |  |  |  | 200.9 | 210.3 |
|  | ff_hot_low (ramp_us=100) |  |  |  | 210.8 | 212.1 |
| Largest forward bias of any n-well through wake-up from power-down (`wake_well_forward_bias`) | tt | at most 300 | mV |  | 184.9 | 188.1 |
|  | ss |  |  |  | 169.4 | 175.4 |
|  | ff |  |  |  | 197.6 | 197.8 |
|  | ss_hot |  |  |  | 209.6 | 211.8 |
|  | ff_hot_low |  |  |  | 199.2 | 199.5 |
| Phase margin of the gain of -2 loop with 1 pF per side (`loop_phase_margin`) | tt | at least 55 | deg | 65.99 | 67.35 | 66.15 |
|  | ss |  |  | 69.65 | 71.03 | 69.80 |
|  | ff |  |  | 61.30 | 62.70 | 61.51 |
|  | ss_hot |  |  | 69.41 | 70.81 | 69.57 |
|  | ff_hot_low |  |  | 62.01 | 63.41 | 62.22 |
| Phase margin of the gain of -2 loop on the model fitted at the corner, 1 pF per side (`model_loop_phase_margin`) | tt | at least 55 | deg | 65.99 |  |  |
|  | ss |  |  | 69.65 |  |  |
|  | ff |  |  | 61.30 |  |  |
|  | ss_hot |  |  | 69.41 |  |  |
|  | ff_hot_low |  |  | 62.01 |  |  |

### Crossings

Extracted view, at the corners of tests/cases/crossings.toml.

| Corner | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ff_cold_low | ff | 1.08 | -20 | bcs |
| ss_cold_high | ss | 1.32 | -20 | wcs |
| ss_bcs | ss | 1.08 | -20 | bcs |
| ff_wcs | ff | 1.32 | 85 | wcs |
| ss_hot_typ | ss | 1.08 | 85 | typical |
| ss_hot_bcs | ss | 1.08 | 85 | bcs |

| Parameter | Limit | Unit | ff_cold_low | ss_cold_high | ss_bcs | ff_wcs | ss_hot_typ | ss_hot_bcs |
|---|---|---|---|---|---|---|---|---|
| Open-loop DC differential gain, 1 pF per side (`dc_gain`) | at least 60 | dB | 78.80 | 80.16 | 78.62 | 67.77 | 75.21 | 74.86 |
| Unity-gain frequency, 1 pF per side (`unity_gain_frequency`) | at least 15 | MHz | 45.13 | 34.29 | 37.52 | 42.02 | 32.35 | 37.46 |
| Differential phase margin, 1 pF per side (`phase_margin`) | at least 55 | deg | 90.45 | 96.21 | 88.31 | 94.88 | 91.69 | 87.91 |
| CMFB loop phase margin (`cmfb_phase_margin`) | at least 50 | deg | 64.04 | 69.38 | 63.83 | 63.75 | 61.43 | 58.51 |
| 0.1% settling of a 400 mV differential output step in the gain of -2 (`settling`) | at most 300 | ns | 116.9 | 121.0 | 120.4 | 111.5 | 105.5 | 120.7 |
| Output common mode from half the supply, worst over the full output swing and after overload (`output_cm`) | at most 25 | mV | 8.494 | 11.23 | 5.478 | 18.01 | 10.31 | 13.23 |
| Input-referred noise of the amplifier from 20 Hz to 20 kHz, .noise estimate (`noise`) | at most 20 | uVrms | 13.77 | 14.73 | 14.67 | 17.05 | 18.13 | 18.07 |
| Settling within 1 mV differential and 10 mV common mode after power-down is released, bias start-up included (`wake_up`) | at most 2 | us | 1.256 | 1.447 | 1.009 | 1.591 | 1.076 | 0.9595 |
| Largest forward bias of any n-well, through power-up, power-down, wake-up, full swing and overload (`well_forward_bias`) | at most 300 | mV | 239.2 | 257.0 | 259.2 | 218.5 | 253.7 | 262.3 |
| Bias settling after a supply ramp of 1 us and of 100 us (`bias_startup`), ramp_us=1 | at most 2 | us | 0.4720 | 0.6680 | 0.3886 | 0.4958 | 0.4233 | 0.3393 |
| Bias settling after a supply ramp of 1 us and of 100 us (`bias_startup`), ramp_us=100 | at most 2 | us | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| Model against transistors on 0.1% settling time (`model_agreement`) | at most 15 | % | 0.6557 | 0.7130 | 0.9312 | 0.8799 | 21.23 (missed) | 0.2858 |
| THD for 800 mVpp differential output at 10 kHz, from the model (`thd`) | at most -80 (stretch) | dB | -117.5 | -124.4 | -117.7 | -104.2 | -110.0 | -108.7 |
| Largest forward bias of any n-well after a supply ramp of 1 us and of 100 us (`startup_well_forward_bias`), ramp_us=1 | at most 300 | mV | 160.4 | 222.7 | 217.8 | 181.9 | 229.0 | 239.0 |
| Largest forward bias of any n-well after a supply ramp of 1 us and of 100 us (`startup_well_forward_bias`), ramp_us=100 | at most 300 | mV | 179.4 | 167.2 | 185.7 | 199.8 | 237.0 | 243.7 |
| Largest forward bias of any n-well through wake-up from power-down (`wake_well_forward_bias`) | at most 300 | mV | 163.9 | 170.9 | 189.6 | 182.2 | 220.6 | 230.8 |
| Phase margin of the gain of -2 loop with 1 pF per side (`loop_phase_margin`) | at least 55 | deg | 62.61 | 69.15 | 63.72 | 68.01 | 66.65 | 63.32 |
| Phase margin of the gain of -2 loop on the model fitted at the corner, 1 pF per side (`model_loop_phase_margin`) | at least 55 | deg | 62.44 | 69.01 | 63.55 | 67.83 | 66.47 | 63.13 |

### Mismatch

Extracted view at tt, with the sign-off's fixed draw of samples.

| Parameter | Statistic | Limit | Unit | Extracted |
|---|---|---|---|---|
| Output common mode from half the supply under mismatch, before any trim (`output_cm_mismatch`) | worst of 30 samples | at most 40 | mV | 30.11 |
| Input offset sigma, before any trim (`offset_sigma`) | sigma of 30 samples | at most 3 | mV | 0.8637 |
| Sigma of the signed output common mode from half the supply at zero differential, under mismatch (`output_cm_sigma`) | sigma of 30 samples | at most 13 | mV | 9.072 |

### Model parameters

Fitted by the model bench at each corner of the extracted run from that corner's block runs.

| Parameter | tt | ss | ff | ss_hot | ff_hot_low |
|---|---|---|---|---|---|
| DC gain (`a0`) | 7857 | 8870 | 2933 | 5875 | 3621 |
| dominant pole (kHz) (`fp1`) | 3.59 | 2.48 | 12.40 | 3.70 | 9.36 |
| second pole (MHz) (`fp2`) | 73.6 | 56.5 | 107.4 | 57.5 | 94.6 |
| third pole (MHz) (`fp3`) | 173.7 | 166.8 | 142.7 | 152.1 | 153.1 |
| nulling zero (MHz) (`fz`) | 31.3 | 26.8 | 38.0 | 26.1 | 39.0 |
| feed-forward zero (MHz) (`fzf`) | -324.1 | -297.7 | -349.0 | -287.6 | -335.7 |
| differential slew rate (V/us) (`sr`) | 16.9 | 10.1 | 28.7 | 15.0 | 25.3 |
| c3 (uV/V3) (`c3`) | 8.93 | 8.30 | 50.83 | 18.31 | 67.26 |
| c5 (uV/V5) (`c5`) | 7.77 | 8.15 | 26.48 | 34.59 | 94.41 |
| common-mode loop gain (`acm`) | 45.7 | 26.3 | 77.2 | 33.2 | 42.5 |
| common-mode loop pole (kHz) (`fcm`) | 43.5 | 56.1 | 34.1 | 51.7 | 59.0 |
| common-mode offset (mV) (`cm0`) | -4.11 | -3.09 | -14.31 | 0.60 | -1.55 |
| common-mode shift (mV/V2) (`cm2`) | 43.8 | 43.9 | 37.0 | 47.9 | 43.0 |
| input capacitance (fF) (`cin`) | 255 | 240 | 273 | 244 | 268 |
| supply current (uA) (`idd`) | 216.1 | 148.5 | 316.4 | 211.9 | 288.2 |
| power-down current (nA) (`ipd`) | 14.9 | 1.6 | 317.6 | 22.4 | 263.5 |

### Area

Bounding box of each drawn block's top cell, as built by make layout. Area is reported and not judged.

| Block | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| rajo_ota1 | 53.32 | 65.29 | 3481 |
| rajo_cmfb | 70.04 | 209.98 | 14707 |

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
.model rajo_fit rajo_va a0=7857 fp1=3592 fp2=73.6e6 fp3=174e6 fz=31.3e6 fzf=-324e6 sr=16.9e6 ...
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

The extra weight falls where the gain of -2 loop crosses unity (near a quarter of the unity-gain frequency), because the settling follows that band. In the extracted run of make datasheet the fitted response at the loop's crossover (loop_ugf_hz of the step testbench) is within 0.005 dB and 0.07 deg of the transistors', and the model's open-loop unity-gain frequency and phase margin are within 1% and 0.4 deg of theirs.

The bench then runs the model in the same testbenches: the open-loop AC, and 800 mVpp at 10 kHz for THD. For the 400 mV step and the gain of -2 loop by double injection it runs the sign-off's own step testbench (benches/step.sp) as it is, on the transistors and on the model, with only the macro and its nodesets swapped for the view under test. It prints model.settle_error_pct, the distance of the model's 0.1% settling time from that of the transistors at the corner, which row `model_agreement` holds to 15%, and model.thd_db for the stretch row `thd`. The project's own row `model_loop_phase_margin` holds the model's loop phase margin to 55 deg. The fitted parameters of every corner are listed in the Model parameters table above, and each run writes them with its figures to model.json in its folder.

`make agree` runs the bench at the five sign-off corners and prints the transistors' and the model's settling time, DC gain, unity-gain frequency, phase margin and loop phase margin side by side. `make thd` runs the model at 100 Hz, 1 kHz, 10 kHz and 20 kHz at the same corners, with the transistors at 10 kHz as a check, and writes doc/thd.md. The model's THD is flat with frequency, because its only nonlinearity is the static h(x), and the transistors give within 2.1 dB of it at 10 kHz.

The settling time counts the last exit from a band of 0.4 mV, so it jumps by about 20 ns when an extreme of the ringing crosses the band. At the crossing ss, 1.08 V, 85 C with typical passives the transistors' last undershoot lies just inside the band and the model's just outside it, and the agreement there is 21.2% against the 15% of the row (Crossings table). That case is listed as unmet with its analysis and three attempts in doc/attempts/model_agreement.md.

With the nulling resistors shorted (the fault `nulling_resistor_shorted_model` of signoff/rajo.toml), the fitted nulling zero moves from 31 MHz in the left half plane to 66 MHz in the right half plane at tt, and the model's loop phase margin falls below 55 deg at every corner, which fails row `model_loop_phase_margin`. The zero's positions are from rajo/fit.py run by hand on the open-loop responses of the model bench at tt, on a copy with the fault's patch and on the product.

### Limits of the model

The model holds for the network and load of Application, because its poles and zeros are fitted with that load. It has no noise, no mismatch, no wake-up dynamics of the bias generator and no well forward bias, and its output common mode follows the one-pole loop only. The outputs do not clip at the rails. Beyond vodmax the gain stays at its value at the edge of the fitted swing.

## Limits of use

**Outputs forced from outside.** An output pulled to vss from outside faster than about 50 ns forward biases its CMFB sense well by more than 0.3 V for up to 45 ns, until the low detector starves the sense pair. With a 100 Ohm switch and a 1 ns edge the forward bias reached 0.361 V at tt, 0.410 V at ss and 0.308 V at ff, on the schematic, in the ngspice runs of the second review recorded in doc/design_review.rst. Those decks were run by hand and are not kept in the project. A switch that resets or shorts the outputs from outside, such as the reset of an integrator, must therefore take longer than about 50 ns to pull an output down, or limit its current. An overdrive through the inputs stays within the limit of row `well_forward_bias`, which the swing testbench checks with overdrives both ways. No testbench forces an output.

**Held one-sided overdrive.** While an input overdrive is held that leaves the low output near the detector trip, the detector, its output bothb and the CMFB clamp switch on and off in a limit cycle with a period of about 0.15 us at tt (0.12 us at ff, schematic, from the same review runs), and the tailwell drop swings between 0 and 200 mV. The specification sets no requirement during an overdrive, and the output common mode is not regulated then. The tailwell drop stays below the 0.3 V limit on forward bias, and after the overdrive the macro recovers within the limits of rows `output_cm` and `wake_up`.

**Conditions not simulated.** The macro was verified only in the network and load of Application, within the supply and temperature range above, and without a trim. Output common-mode error under mismatch is given before any trim.
