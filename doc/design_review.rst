Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below was worked as a concrete case,
the plan was changed, and the change is carried by the circuit, the logic or a
bench. A second set of cases (S1 to S6) was raised later against the plan and
is tracked the same way. Status is as of the last full sign-off run named in
the README.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R1
     - vrep on the non-inverting input reverses the loop, so vctrl runs to a
       rail at +10 dBm for any error.
     - blocker
     - vdet drives the non-inverting side of the balanced integrator and vrep
       the inverting side. The comparator and the keep-bit rule follow the same
       sign (a bit is kept while vctrl rises).
     - loop bench (drift_above_v_per_us must be negative), step bench
   * - R2
     - With a fixed bias the detector's sensitivity rises 2.5 times at -40 C and
       vdet falls below the error amplifier's input range at +10 dBm.
     - blocker
     - The detector bias holds the sensitivity within 1.6:1 over corners, and
       the error amplifier's input stage covers 0.6 to 1.5 V.
     - detector bench (vout_m10_mv, vdet_p10_v), erramp bench at 0.6 and 1.5 V
   * - R3
     - Steering each trim unit between the two loads doubles the step seen by
       the loop.
     - major
     - Every offset, step and range is referred to vdet - vrep.
     - trimdac bench on vdet - vrep; the trim-step test of the step
       measurement catches a factor of 2
   * - R4
     - A half-step element pulling with the code leaves the kept code up to
       0.75 mV off.
     - major
     - The half-step element raises vdet - vrep, against increasing code, so
       an ideal search leaves at most half a step.
     - startcal residual_mv; the logic bench keeps the expected code at
       offsets 0.1 step either side of every code boundary (logic_bench)
   * - R5
     - Full-scale current from a resistor V-to-I spreads 1.45 times, which
       stresses the cascodes at ff_cold and 4.2 V.
     - major
     - Full-scale control current is clamped at 10 times IBIAS (88 to
       112 uA over the corners in block simulation, wider than the 10%
       planned), drivers run class AB at full scale and the secondaries are
       tuned.
     - maxout vds_peak_v at 4.2 V, maxout pout_dbm at ss_hot, loop
       power_p10_mw
   * - R6
     - The residual offset needs the drift at the kept code and at a neighbour,
       but nothing could change the code after calibration.
     - major
     - cal_sar has a trim override (TRIMOVR, TRIMIN[5:0]).
     - startcal bench; residual tests with the neighbour above and below
   * - R7
     - At burst edges the square-law loop is slow and the integrator winds
       into the V-to-I dead zone, so the first burst starts near full power.
     - major
     - TXEN low forces zero forward current and parks the integrator at the
       V-to-I threshold; the logic parks it at CALDONE too. Gate clamps on
       every driver gate (T1) hold the output under the -36 dBm floor of the
       mask while TXEN is low.
     - output_txen_low row on the loop bench; the six modelled GSM bursts
       against the time mask (model_time_mask)
   * - R8
     - Loop-gain spread over corners as well as level leaves too little phase
       margin at the fastest corner.
     - major
     - Forward gain is set by ratios (IBIAS clamp, resistor-ratio V-to-I,
       an RF-driven replica in each biasgen, T1) and the level spread is
       taken out by the integrator's set-level ranges (T2). The non-dominant
       poles are budgeted at the highest crossover.
     - step and loop benches at every corner; make loopgain
   * - R9
     - At -10 dBm the biasgen diode carries only a few microamps and its gate
       pole falls onto the crossover.
     - major
     - Each biasgen drives the driver gates through a follower with a
       100 uA standing current, matched to the 50 uA replica follower at
       half its size.
     - step bench at -10 dBm (settle_min_us, overshoot_min_db)
   * - R10
     - The CI time budget assumed 1 ms a time point.
     - major
     - startcal simulates only the blocks that act during calibration, with
       coarse steps; the RF benches keep their RF phase short.
     - the timed sign-off run printed by .ci/run
   * - R11
     - The detector offset grows 1.5 times at -40 C with a fixed bias.
     - minor
     - Pre-trim offset is budgeted at 2.2 mV sigma at the most sensitive
       corner, with the constant-sensitivity bias of R2.
     - startcal offset_before_mv over the mismatch set

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - S1
     - A common-mode error of the set-level source enters only the replica
       pair and becomes offset beyond the trim range.
     - major
     - The detector pair's gates are biased through a network equal to the
       replica's, fed from the midpoint of VSETP and VSETN.
     - detector bench cm_offset_mv
   * - S2
     - No closed-loop row runs with the extracted core, so a tap capacitance
       that moves the divider ratio ships unseen.
     - major
     - detcore is drawn and extracted, and loop, step, startcal and maxout
       simulate the extraction at every corner.
     - every row of the whole circuit (README)
   * - S3
     - Clamping the bias current does not bound the RF swing, so ff_cold at
       4.2 V can exceed the stress limit while ss_hot just reaches +10 dBm.
     - major
     - No set-level clamp is built. With the RF-driven replica (T1) full
       scale runs from +12.1 dBm at ss_hot to +14.9 dBm at ff_cold, and the
       peak drain-source voltage at 4.2 V is 4.00 to 4.48 V over the four
       corners, within the 4.7 V budget, so a clamp would guard nothing that
       the stress row needs. These figures are from the maxout bench with
       the integrator at its rail; the earlier bench read full scale low
       (design note on the full-scale reading).
     - maxout vds_peak_v at every corner with 4.2 V (maxout runs on the
       extracted detcore, README)
   * - S4
     - The error amplifier's offset has no budget, so the trim range holds
       fewer sigmas than planned.
     - major
     - The offset budget of 2.2 mV sigma is shared by the detector and the
       error amplifier, and the project holds the total to it.
     - offset_before_sigma row: sigma of the signed offset before trim over
       the 20 startcal samples
   * - S5
     - TXEN raised before RF lets the integrator wind up, so the output jumps
       when RF arrives.
     - major
     - RF must be present and the set level zero when TXEN rises, and the
       set level must be back at zero before TXEN falls. The benches keep
       that order.
     - output_before_ramp row on the loop bench
   * - S6
     - If TXEN were registered on CLK, stopping the clock after CALDONE would
       leave the forward path on.
     - major
     - After CALDONE, TXEN drives fwd_en and park through gates and the
       arming latch only (V1), none of them clocked.
     - the loop bench stops CLK before TXEN rises and reads both TXEN edges
       (the levels after the rise, output_txen_low after the fall); the
       logic bench runs bursts with the clock stopped (logic_bench)

Review of the first cut
-----------------------

The landed first cut was reviewed against the specification by reading its
schematics, benches, measurements and sign-off report, by a fresh-clone CI run
and by extra closed-loop runs at tt. T1 to T8 are its faults. T9 to T11 were
found in a second reading of the changed plan, worked by hand. Figures are
from the sign-off run named in the README unless a run is named here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - T1
     - At low control current the drivers ran class C on the RF drive, so the
       forward gain changed some 50 times from -40 C to 85 C: level error at
       ss_hot, a limit cycle at ff_cold, full scale under +10 dBm at ss_hot,
       -29.9 dBm with TXEN low.
     - blocker
     - Each biasgen holds a replica of one driver finger that takes the RF
       drive through one unit of the driver's input coupling capacitor, so
       the control current sets the average current of an RF-driven device.
       Matched followers drive the replica and the driver gates with no fixed
       shift. Gate clamps to VSS follow the level-shifted inverse of fwd_en.
       The cascode gates sit at 0.92 VBAT.
     - loop, step and maxout at every corner; output_txen_low;
       forward_off_output on the biasgen bench
   * - T2
     - With a linear forward law the square-law detector makes the loop gain
       rise about ten times from -10 to +10 dBm.
     - major
     - The integrating resistors switch in three set-level ranges (1, 2.15
       and 4.64 times) at w = 0.215 and 0.464 V, detected by the setrange
       block inside the error amplifier.
     - step rows at both ends and every corner; the small-step runs of
       make loopgain (below T11)
   * - T3
     - CI time had no budget while the extracted core, the model and the flow
       were still to come.
     - major
     - .ci/run prints the CPU time of the whole run beside its wall time.
       Not met: the clean-clone run of 3311834 printed 256 CPU-minutes
       against 150 (243 for 7050cf6, after the longer loop holds of V7);
       four simulations at once in place of eight saved none (design note
       on CI over its CPU budget, README).
     - the CPU time printed by .ci/run (README)
   * - T4
     - Trim DAC weights made of one instance with m share one mismatch draw.
     - major
     - Every unit current source (63 binary, the half step and 14 reference
       units) is its own instance, as drawn.
     - startcal mismatch set (loop_offset, offset_before_sigma)
   * - T5
     - No bench started a self-biased block from zero supplies.
     - major
     - The startup bench ramps VBAT, VDD and IBIAS from zero with no operating
       point and reads the detector's constant-gm bias, its settling time and
       the comparator's first decisions.
     - own rows startup_bias, startup_bias_time, startup_comparator
   * - T6
     - No closed-loop row ran on the extracted core.
     - major
     - detcore is drawn (layout/detcore.tcl), signed off alone in
       signoff/detcore.toml, and every bench of the whole circuit simulates
       its extraction.
     - loop, step, startcal and maxout on the extracted detcore
   * - T7
     - Four block decks named the kit by an absolute path.
     - minor
     - No deck names the kit; the sign-off supplies the models.
     - reading the decks
   * - T8
     - The output rose 6.4 dB within 10 ns of the TXEN falling edge.
     - major
     - Cause: the error amplifier overshoots the park level by 150 mV for
       about 30 ns as it turns into a follower, while the distributor is
       still turning off, and gate clamps that close within one carrier
       period kick the combiner's tank. A gate-to-gate shunt closes over
       about 10 ns before the clamps to VSS: 0.00 to 0.02 dB at the four
       corners.
     - own row burst_edge_rise on the loop bench
   * - T9
     - Designing the loop for the unscaled spread puts the fastest crossover
       near 21 MHz, among the envelope and detector-filter poles.
     - major
     - As T2. The lowest range is 14 kohm with its switches against 1.6 pF.
       The small-step runs read a crossover of 0.72 MHz at -10 dBm at
       ss_hot, the slowest corner, and 3.33 MHz with 64.9 degrees of
       equivalent phase margin at +10 dBm at ff_cold, the fastest (make
       loopgain on 92709c1, extracted detcore, V9).
     - step rows at both ends and every corner; make loopgain
   * - T10
     - The extracted core puts every unit finger, DAC unit and dummy into the
       closed-loop benches.
     - major
     - The step and maxout benches run the core without the logic, from the
       logic's levels after calibration, under fixed step ceilings of 16 and
       32 points an RF period, and maxout starts at full scale. The loop and
       startcal benches restore the truncation tolerance that the
       co-simulated logic had cut, the benches with the extracted core use
       KLU, the loop holds are shorter and the detector bench ends at
       0.32 us. A loop run took 20 to 24 minutes in CI before the longer
       holds of V7 and 23 to 28 after. Not met: the whole run stays above
       150 CPU-minutes.
     - the CPU time printed by .ci/run and each bench's minutes
   * - T11
     - The biasgen follower closes a loop through the replica whose gate
       isolation puts a pole near 200 MHz inside it.
     - major
     - The replica and the driver gates have separate followers at one
       current density, and the control node carries 76 fF in series with
       5 kohm.
     - own rows biasgen_overshoot and biasgen_bandwidth at every corner

Review of the landed specification
----------------------------------

The landed design, with every binding row met at the four corners, was
reviewed by reading its netlists, layout script, logic, benches, measurements
and documents, by a fresh-clone CI run and by extra closed-loop runs. V1 to
V13 are its faults. V3 and V4 are not built yet, V5 is built and V6 in part, and what is left stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - V1
     - With TXEN high when CALDONE rises, fwd_en rose at once and park never
       asserted, so the first burst started from the integrator's last
       search level.
     - major
     - A latch without a clock arms the burst. It is transparent while TXEN
       or EN is low and takes CALDONE, fwd_en is armed and TXEN, and park is
       CALDONE and not fwd_en. The flow bounds the path from CALDONE to the
       latch at half a clock (design note on burst arming).
     - logic bench case with TXEN high across CALDONE: four failures on the
       logic of 8c7cd80, none on the new logic (logic_bench)
   * - V2
     - Every detector finger was 25 um of poly contacted at one end, an RC
       line at 900 MHz that the capacitance-only extraction cannot see.
     - major
     - The pairs and MD are drawn as 12.5 um fingers, ABCDDCBA four times
       between dummies, each gate contacted at both ends and strapped in
       metal2. scripts/gate_resistance.tcl adds each finger's poly and
       contact resistance from the drawn geometry and the kit's technology
       file to the extracted netlist. With it the sensitivity reads 3.85 and
       3.56 mV at tt and ss_hot on the first drawing and 4.24 and 4.11 mV on
       the redrawn core (4.25, 5.36, 4.12 and 4.41 mV at tt, ss_cold, ss_hot
       and ff_cold without it, make layout). The 4.2 mV aimed for is missed
       at ss_hot and stands in the pending list. At the crossed corner
       ss_lowrc_hot the core reads 3.34 mV, against 3.38 mV before, and that
       miss stays listed too (design note on the gate resistance of the
       detector fingers). The 18 added finger instances re-deal the fixed
       mismatch draws, and the new set of 20 samples reads 2.30 mV of
       offset_before_sigma against 2.2 mV (1.44 mV on the first drawing);
       over 40 samples the two drawings read 1.89 and 1.75 mV. The error
       amplifier's input pair was then enlarged from 16/2 to 32/2, with a
       larger Miller capacitor for its phase margin, and the set reads
       2.04 mV (1.68 mV over 40 samples, startcal at tt on 208637b), so the
       row is met (design note on the offset sample set).
     - detector bench on the extracted core with the gate resistance added,
       at tt and ss_hot before and after the redraw; detector_sensitivity
   * - V3
     - Several blocks that stay schematics carry no wire load.
     - major
     - Not built yet (pending wire_loads).
     - every bench rerun with the loads
   * - V4
     - The biasgen replica's gate node moves the forward gain by about 3.6%
       a femtofarad.
     - major
     - Not built yet (pending biasgen_replica_gate).
     - step and small-step runs with 2 fF on each replica gate
   * - V5
     - No noise figure exists.
     - major
     - Built as make noise (benches calnoise and amnoise), outside CI.
       On cdd6f24 at the four corners the 3 sigma decision noise is 0.042
       to 0.048 mV, so the worst residual of the 20-sample set with it is
       at most 0.236 mV against 0.5 mV, and the control path's AM noise at
       20 MHz offset at +10 dBm is -139.2 to -143.2 dBc/Hz. The poly
       resistors make 1.0000 of 4kTR. The figures are in the datasheet
       (design note on the noise estimates).
     - make noise
   * - V6
     - The benches assume a floating balun centre tap, an exact IBIAS, a
       100 ohm set-level source and slow supply ramps, and no document
       states them.
     - major
     - Built in part as make conditions, outside CI, on 5a316f8 and
       82dae80. A grounded centre tap holds the step rows at ff_cold and
       costs 3 to 4 degrees of equivalent phase margin (58.4 degrees at
       -10 dBm). IBIAS may lie from 9.5 to 11.0 uA (the trim step reads
       0.3001 mV at 9.5 uA at ff_cold). VBAT may rise from 0 V in 1 us or
       more with VBAT first (516 mV of gate peak at 100 ns, ff_cold) and in
       100 ns or more with VDD first. Each set input presents 4.03 to 5.61
       kohm to VCM. The datasheet states each condition (design notes on
       the battery ramp and on the trim step against IBIAS). The supply
       currents, the RF drive range and the burst above full scale are
       listed under application_conditions.
     - make conditions
   * - V7
     - At ss_hot the loop bench read its level windows on a tail, drifting
       0.15 to 0.35 dB across the 0.3 us window.
     - major
     - Holds of 0.95, 0.90, 1.21 and 2.28 us at +10, 0, -10 and -15 dBm.
       The drift reads 0.021, 0.012, 0.036 and 0.014 dB at tt, ss_cold,
       ss_hot and ff_cold in the clean-clone run of 7050cf6, after a first
       attempt with a 1.83 us hold at -15 dBm had held ss_hot by 0.0002 dB
       (design note on level errors read from unsettled windows).
     - own row level_window_drift on the loop bench, at most 0.05 dB
   * - V8
     - Five slips of the measurements passed every test, and smallstep_post
       had none.
     - major
     - Known-answer cases catch each slip (made by hand in a scratch copy):
       the level window at the start of the hold, the faster biasgen step's
       bandwidth, recovery_ns halved, either half of the worse-of-two
       overshoot pick, and step_post's missing-step error deleted.
       smallstep_post has a known-answer case and a missing step, and every
       post script fails on a missing, empty or garbled record.
     - tclsh tests/all.tcl
   * - V9
     - `make loopgain` had no target.
     - major
     - The target runs the small-step bench at the four corners, on the
       core with the logic's levels held and at 16 points an RF period,
       because the simulator's own step control read up to 18.5% overshoot.
       On 92709c1, with the larger error amplifier pair (detcore
       extracted), the crossover reads 0.72 to 2.65 MHz at -10 dBm and 0.97
       to 3.33 MHz at +10 dBm, with 61.6 to 71.1 degrees of equivalent phase
       margin (README; 0.72 to 3.26 MHz and 62.2 to 71.1 degrees on a fresh
       clone of 7050cf6). At the highest crossover, 3.33 MHz at +10 dBm at
       ff_cold, the poles that the model bench fits at tt (detector filter
       54 MHz, biasgen gate node 24.6 MHz, tuned load 143 MHz) cost 12.6
       degrees together against the 30 budgeted, and the small step there
       reads 64.9 degrees (W4).
     - make loopgain
   * - V10
     - forward_recovery was timed from an ideal 2 ns edge on the clamp node.
     - minor
     - The biasgen bench drives fwd_en and takes off from the distributor's
       level shifter. forward_recovery reads 43.4 ns at tt against 42.3 ns
       before (biasgen bench, schematic).
     - biasgen bench
   * - V11
     - The model bench typed in the error amplifier's bias, VCM, the park
       level and the quiescent vdet and vrep.
     - minor
     - The front end's operating point in the same run supplies them (at tt
       9.76 uA, 0.607 V, 0.495 V, 1.4445 V and 1.4447 V against 10 uA, 0.6 V,
       0.5 V and 1.445 V typed in before). agree_db and mask_margin_db stay
       at 0.118 dB and 1.00 dB (model bench at tt).
     - model bench
   * - V12
     - startup_bias compared the bias with the operating point of the same
       netlist, so a bias stuck at zero in both would pass.
     - minor
     - The own row startup_bias_design also bounds the bias current against
       its 3.5 uA design value (0.6 to 1.4 times). It reads 2.62 to 3.54 uA
       over the four corners (startup bench).
     - startup bench
   * - V13
     - The documents contradicted the design in several places.
     - minor
     - `make crossed` was rerun on this revision and its table replaced.
       The statuses above name the logic cases and model bursts that are
       built. The pending list carries H3 at ff_cold, and the size comments
       of the trim unit (1/98 of IBIAS), the driver's full scale at ss_hot
       (+12.1 dBm) and the detector filter (near 55 MHz, fitted by the model
       bench at tt) are corrected.
     - reading; make crossed
