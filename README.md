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

## Results

Every figure below is from the schematics (no layout is drawn yet), as printed by `signoff run signoff/rajo.toml` at each corner (tt: 1.2 V, 27 C; ss: 1.08 V, -20 C, wcs passives; ff: 1.32 V, 85 C, bcs passives). The mismatch rows use 30 samples at tt. Rows that are not met stand in signoff/pending with their reason.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| DC gain (dB) | at least 60 | 77.8 | not measured | 69.5 | open at ss |
| Unity-gain frequency (MHz) | at least 15 | 27.7 | not measured | 35.8 | open at ss |
| Phase margin (deg) | at least 55 | 75.9 | not measured | 74.8 | open at ss |
| CMFB phase margin (deg) | at least 50 | 72.6 | not measured | 71.1 | open at ss |
| 0.1% settling, 400 mV step (ns) | at most 300 | 137.2 | 366.7 | 145.3 | met at tt, open at ss |
| Output common mode error (mV) | at most 25 | 65.1 | 533 | 61.5 | open |
| Output common mode under mismatch (mV) | at most 40 | 355 | | | open |
| Input offset sigma (mV) | at most 3 | 0.76 | | | met |
| Input noise, 20 Hz to 20 kHz (uVrms) | at most 20 | 15.9 | 1904 | 17.0 | open at ss |
| Wake-up (us) | at most 2 | fails | fails | fails | open |
| Power-down current (nA) | at most 500 at ff | 7.9 | 0.5 | 201.7 | met |
| Supply power (uW) | at most 400 at tt | 218.4 | | | met |
| Well forward bias (mV) | at most 300 | 279.5 | 343.9 | 244.1 | open at ss |
| Bias start-up (us) | at most 2 | fails | fails | fails | open |

The common mode is the open problem of this first cut. The CMFB's resting drop does not follow the drop that the first stage needs across corners, and its gain from output common mode to tailwell is only 0.27, so the output common mode sits 60 mV from vdd/2 at tt and ff and at the rail at ss. Wake-up and start-up fail on the same error, since both testbenches require the common mode to end within 25 mV of vdd/2.

## Use

The sign-off tool `signoff` must be installed on the machine, with ngspice 45, xschem and the IHP SG13G2 PDK under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

```
make sim CORNER=tt     # every testbench at one corner (tt, ss or ff)
make test              # the whole sign-off, as CI runs it
```

`make` alone netlists the xschem schematics into build/. `make mc SEED=7` runs the mismatch rows with another draw of samples, and `make wake CORNER=ss` runs the wake-up testbench alone. A block-level deck of benches/blocks runs by hand with `make block BENCH=ota_op CELLS="rajo_ota1 rajo_ota2" CORNER=ss`.

## Files

| Path | Contents |
|---|---|
| xschem/ | the four leaf cells, hand-written xschem schematics |
| spice/rajo.spice | the top level, which only wires the leaves |
| benches/ | the macro's testbenches, plain ngspice decks run by signoff |
| benches/blocks/ | block-level decks with ideal test fixtures, run by hand |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures and attempts at missed limits |
