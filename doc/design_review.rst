Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. Each fault below was shown by a worked case. The plan was changed for each and no limit was eased. The second table holds the cases of a later reading of the plan and the specification, which was done without simulation.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 40 8 32 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A plain mirror of the CMFB reference current gives a gain near 0.3 from output common mode to tailwell, so 1 uA of sink, top and tail imbalance at o1 moves the output common mode by about 150 mV and mismatch alone passes 40 mV.
     - high
     - The plan drew k times the reference current from tailwell against a fixed PMOS source of k-1 times its nominal value, with sinks, tops and tail mirrored from one reference and sense and reference devices of 10 um2 or more. The second table's first case replaced the k mirror in the built CMFB.
     - output_cm, output_cm_mismatch (swing)
   * - Body-driven sensing is even in the signal, so at 800 mVpp the output common mode rises by 65 to 85 mV, which a bench at zero input never sees.
     - high
     - Each sense and reference device has its own rppd source resistor, and each output has its own sense pair, so the exponential part of the shift cancels. The common mode is judged over the full swing.
     - output_cm (swing)
   * - With both outputs near vdd the network lifts the pair's gates to 0.56 V at ss, -20 C, and a pair with a large \|Vgs\| is starved, so the outputs stay at the rail.
     - high
     - The pair's \|Vgs\| stays at or below 0.45 V at ss, -20 C. The swing bench overdrives the macro, both outputs high among other states, and judges the common mode after recovery.
     - swing, output_cm
   * - At wake-up the outputs start at vss while the CMFB sense sources rise to a PMOS \|Vgs\| within tens of nanoseconds, which forward biases the sense wells by 0.35 to 0.45 V. A supply ramp does the same.
     - high
     - The CMFB tail stays off, with the sense sources at vss, until both outputs have risen. The detector has no latch (see the second table).
     - well_forward_bias (swing), wake_well_forward_bias, startup_well_forward_bias
   * - A pair of 115 um2 per device puts a pole near 5.9 MHz on the 33.8 kOhm network, below the loop crossover, and 0.1% settling takes about 380 ns.
     - high
     - The pair stays near 40 um2 and the noise area goes into the folding sinks and top sources. The step bench prints the gain -2 loop's phase margin.
     - settling_typical, settling, noise, step.loop_pm_deg
   * - With its whole tail on the reference side the CMFB drop reaches 360 to 410 mV at ff, 85 C.
     - medium
     - The largest drop is bounded below 280 mV by construction at every corner.
     - well_forward_bias (swing overload)
   * - The tailwell pole lies at 15 to 30 MHz, not above 60 MHz, and a plain loop break puts the well capacitance on the wrong side.
     - medium
     - The CMFB crossover is budgeted near 2 MHz, and cmloop uses double injection at tailwell inside the closed gain -2 bench with the well capacitance in the schematic.
     - cmfb_phase_margin (cmloop)
   * - With a weak CMFB the common mode takes about 1.3 us to settle after power-down, so wake-up takes 1.65 us against a 1 us budget.
     - medium
     - The CMFB gain of the first case raises the common-mode bandwidth near 2 MHz, and the common mode gets 600 ns of a 1.2 us wake-up target.
     - wake_up

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 40 8 32 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A tailwell drop bounded by full steering to 280 mV leaves a resting drop near 56 mV with k = 4, and with degenerated sensing the gain to tailwell falls near 0.16, so 0.13 uA of mismatch uses up 40 mV and the common-mode bandwidth falls near 0.3 MHz.
     - high
     - The resting drop now comes from a replica of the first stage's balance inside the CMFB, so it follows the needed drop at every corner (within 4.5 mV in the schematic block deck cmfb_rest). Each output has its own sense pair against a reference at vcm with its own tail, which cancels the even swing term without heavy degeneration and gives a gain of 0.7 with no mirror ratio to match. A clamp referenced to tailwell limits the drop to about 1.8 times its resting value.
     - output_cm_mismatch, wake_up, cmfb_phase_margin
   * - A latched CMFB enable stays on when an overdrive takes one output to vss, and that sense well is forward biased by about 0.4 V.
     - high
     - The detector has no latch. The CMFB tail turns off whenever either output falls below its lower threshold and on again above the upper one, both below the 0.34 V of normal swing.
     - well_forward_bias (swing overdrives both ways)
   * - Nothing clears a latch on a supply ramp, and no row judges well bias after the 100 us ramp.
     - high
     - Without a latch there is no state to clear. The project row startup_well_forward_bias holds startup.well_fwd_mv to 300 mV at both ramp times.
     - startup_well_forward_bias
   * - The common-mode figure counts only windows where the output is in range, so an output that stays at the rail after overload passes, and a differential overdrive never puts both outputs at vdd.
     - high
     - The windows after each overdrive start 2 us after it ends, whatever the outputs do, and the swing bench adds an overdrive that takes both outputs to vdd.
     - output_cm (swing)
   * - Wake-up and start-up settle to the run's own final value, so a macro that stays dead passes.
     - high
     - The wake bench fails unless the final differential output is within 10 mV of 200 mV and the common mode within 25 mV of vdd/2. The startup bench fails unless the supply current has reached 50 uA and the common mode is within 25 mV of vdd/2. The step bench fails unless the step is within 20 mV of 400 mV.
     - wake_up, bias_startup, settling

Corners, mismatch and the drawn core
------------------------------------

The first group of cases below came from a review of the built design at tt, ss and ff on the schematic, the second from one fresh reviewer who saw only the specification and the CMFB after its ready detector was taken out and its mirror enlarged, and who ran each case in ngspice on the schematic netlists of that time (with the earlier bias generator). Each case was run again on the design of the results in the README, and the last column names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 40 8 32 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ss, 1.08 V, -20 C with bcs resistors the outputs stayed at the upper rail after each overdrive (531 mV of common-mode error) and start-up took 4.7 us, because the CMFB clamp was only 3 mV above the drop that the first stage needs to leave the rail. Started with both outputs high, the common mode took about 14 us to return.
     - high
     - The second stage has a rail release that feeds o1 from vbt while both outputs are high, so the outputs leave the rail whatever drop the CMFB gives, and the ready detector whose not-ready state sent the outputs to the rail was taken out. That crossing now gives 14.8 mV and 0.44 us.
     - swing (e_both, e_high, e_low) and startup at the five CI corners; make crossings at ss, 1.08 V, -20 C, bcs
   * - The signed common-mode error under mismatch had a sigma near 14 mV, so three sigma passed the 40 mV limit although the worst of 30 samples did not.
     - high
     - The CMFB mirror has four times the area (48 um by 8 um). A row of the project's own holds the sigma of the signed common mode at rest to 13 mV; it is 9.7 mV with a worst of 25.0 mV.
     - output_cm_sigma, output_cm_mismatch
   * - The gain of -2 loop had 52.8 deg of phase margin at ff, 28 deg less than the amplifier alone, from the input pair's capacitance on the 33.8 kOhm network.
     - medium
     - The nulling resistors were raised to 6.9 kOhm. A row of the project's own holds the loop phase margin to 55 deg; its worst is 61.3 deg at ff.
     - loop_phase_margin (step)
   * - The openloop, cmloop, step, idle and noise testbenches found their DC point only through ngspice's transient fallback.
     - medium
     - Generated nodesets at the settled idle levels let Newton iteration converge at every CI corner. One crossing outside CI still falls back, as the README says.
     - the run logs of those testbenches in CI, which hold no "Transient op started"; no check gates it
   * - Magic's IHP extraction has no n-well to substrate capacitance, and tailwell, the pair's common source and the CMFB wells carry signals.
     - medium
     - make pex adds each well's junction capacitance from the kit's isolation-box junction data to the extracted netlist, which every corner testbench simulates.
     - every row of signoff/rajo.toml on the extracted first stage and CMFB
   * - The vbp leg's NMOS cascode was 17 mV short of saturation at tt, the first stage's top sources sat at the edge of saturation, and the bias stack midpoints were held only by leakage in power-down.
     - medium
     - The vbp reference is a plain diode under a long cascode, vbpc comes from a vdd/8 divider, and every midpoint has a power-down switch. The output common mode at the hot low-supply crossings fell from 83 mV to 23.0 mV and 16.2 mV.
     - output_cm at ss_hot and ff_hot_low; power_down_current; the block decks bias_op and bias_pd, run by hand

.. list-table::
   :header-rows: 1
   :widths: 40 8 32 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - After an overdrive, with the input held at a difference inside full scale, the low output stayed below the detector trip with its pair starved while the other pair held its own output at vcm: 211 mV of common-mode error at tt with 0.38 V of differential output, and down to 0.26 V of output at ss, 1.08 V, -20 C.
     - high
     - The low detectors' two pull-downs are in parallel, so the clamp opens while either output is low and the first stage lifts both outputs. The same case now gives 6.1 mV at tt. A held input difference of 0.3 V (0.57 V of output, beyond full scale) gives 4.6 to 16.8 mV at four corners, and 42.6 mV at ss, 1.08 V, 85 C with typical passives, where the common mode already rests 26.5 mV high.
     - swing (e_hold, 97% of full scale held after an overdrive); fault cmfb_low_detector_series
   * - At ss, 1.08 V, 85 C a wake-up or supply ramp with an input difference settled with both outputs high (301 mV of common-mode error).
     - high
     - Not seen with the reworked bias generator and the rail release. The same wake-up with 0.1 V of input settled at 27.0 mV with typical passives and 16.9 mV with wcs passives, common mode within 10 mV in 1.24 us and 1.33 us, before the top cascodes were shortened, which lowered the resting common mode there by about 10 mV.
     - wake_up at ss_hot in CI; make crossings
   * - At ss, 1.08 V, 85 C, bcs passives, the replica's sink cascode left saturation and the common mode reached 32.8 mV.
     - high
     - x drives Rrw through an NMOS gain stage, not following vdd. 13.2 mV extracted (make datasheet, c64178f).
     - make crossings at ss_hot_bcs
   * - At 1.08 V and 85 C the static common-mode error was 68.4 mV at ss and 44.0 mV at tt with typical passives.
     - medium
     - The reworked bias generator brought it to 23.0 mV at ss with wcs passives, and with typical passives it stayed at 25.2 mV at rest and 33.1 mV over the swing, because the top sources left saturation there. The top cascodes are now 1 um long and vbpc is vdd/5, which gives 16.3 mV and 22.4 mV over the swing.
     - output_cm at ss_hot; make crossings at ss, 1.08 V, 85 C with typical passives
   * - Wake-up at ss, 1.08 V, 85 C took 2.33 us with 0.05 V of input.
     - medium
     - Not seen on the present design (1.20 us with typical passives, 1.30 us with wcs passives).
     - wake_up at ss_hot
   * - While leaving the stuck state of the first case at ss, 1.32 V, -20 C a sense well was forward biased by 313 mV.
     - low
     - The stuck state is gone. The same overdrive and hold peaks at 258 mV.
     - well_forward_bias (swing)

A second fresh reviewer saw only the specification and the CMFB with its low detectors opening the clamp, and ran each case in ngspice on the schematic netlists of the design of the README results, without extraction and mismatch. The cases that showed no fault covered power-down release at 11 corners, power-down pulses of 20 ns to 2 us, supply ramps of 1 us and 100 us, one-sided, both-high and both-low overdrives held for 5 us and followed by zero or 0.2 V of input, short overdrives of 30 ns to 1 us, steps of 400 mV and 800 mV, power-down current and supply power. Every one recovered to the expected output within 0.93 us with at most 9.9 mV of common-mode error.

.. list-table::
   :header-rows: 1
   :widths: 40 8 32 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - During a one-sided overdrive held for 5 us that leaves the low output near the detector trip, the detector, bothb and the clamp switch on and off with a period of 0.151 us at tt (0.117 us at ff), and the tailwell drop swings between 0 and 200 mV. Recovery after the overdrive is clean.
     - low
     - Not changed. The specification sets no requirement during an overdrive, the tailwell drop stays below the 300 mV of forward bias, and every recovery meets the common-mode and wake-up rows.
     - swing (e_high, e_low, e_hold after the overdrives, well_fwd_mv during them)
   * - An output pulled to vss by an outside switch (100 Ohm, 1 ns) forward biases its sense well by up to 0.361 V at tt, 0.410 V at ss and 0.308 V at ff for 20 to 45 ns, until the detector starves the pair.
     - low
     - Not changed. The outputs are driven only by the second stage in the application, and an overdrive through the inputs gives at most 0.239 V. An integrator that switches the outputs must keep its switch slower than about 50 ns or limit its current, which the datasheet must state.
     - well_forward_bias (swing, overdrives through the inputs); the forced output is not in any testbench
