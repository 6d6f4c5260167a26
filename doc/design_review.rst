Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete
cases through it and reported only faults that they could show. The table keeps each finding, its fix
and the test or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Differential-difference preamps at +/-312.5 mV are fully steered, so the decision rests on tail
       mismatch and the 3-sigma error reaches 35 to 62 mV at +/-187.5 mV.
     - serious
     - Each comparator subtracts its ladder tap on input capacitors and works one pair at balance.
     - Rows ``threshold_*`` (``subadc_mc``) and ``preamp_gain`` (``comparator_gain``) at every corner.
   * - 2
     - An NMOS second stage cannot follow the telescopic window from ss_cold to ff_hot, and the gain
       drops to about 52 dB at ff_hot.
     - serious
     - PMOS common-source second stage, so the first-stage output sits at VDD - Vsg2.
     - Row ``ota_dc_gain`` (``ota_loop``) at every corner, and ``residue_error`` at ss_cold and ff_hot.
   * - 3
     - The sequencer advanced cfg on the edge that ends amplify, so the wrong unit was on the output
       while the next stage sampled.
     - serious
     - The logic is clocked on ph1 rising and the decoder holds cfg in a latch while ph2 is high.
     - Rows ``function_typical``, ``function_sine_typical`` and ``cfg_in_amplify`` (edges of cfg
       inside ph2, counted by ``stage_ramp``).
   * - 4
     - The ladder current through the 10 ohm reference sources lowered the DAC reference by 2 mV,
       a residue error of up to 6 mV at D = +/-3.
     - serious
     - The ladder has its own pins ``lrefp`` and ``lrefn``, and the DAC pins carry no static current.
     - Row ``residue_error`` at the D = +/-3 levels, and ``model_agreement`` (``model_match``).
   * - 5
     - Settling budgeted as one pole, while a two-pole loop at 60 degrees with the real load leaves
       1.4 mV after 22 ns.
     - serious
     - Real load of 0.48 pF a side and a design target of 65 degrees at ss_hot.
     - Rows ``phase_margin`` and ``residue_error`` at ss_hot.
   * - 6
     - The 2 mV budget had no share for capacitor ratio error of the extracted array.
     - serious
     - A 0.3 mV share, bottom-plate routes kept off the top-plate net, unit match within 20 aF.
     - ``residue_error`` and ``core_residue_error`` on the extracted core, and the row
       ``unit_cap_match`` (``unit_caps``) on the eight extracted unit capacitors.
   * - 7
     - A planted unit capacitor 10% small cannot fail ``dnl_trimmed``, because swapping averages it.
     - serious
     - The model fault is the first-stage cascode gate on the wrong bias net.
     - The ``[[fault]]`` entry ``cascode_bias`` on ``dnl_trimmed`` (case 25).
   * - 8
     - A boost to Vin + 2 VDD puts 3.49 V on the sg13_hv gate at ff_hot.
     - moderate
     - The upper boot capacitor is charged to a clamped level, so the gate stays at most 3.0 V.
     - Row ``boost_peak`` (``sfdr``) at every corner.
   * - 9
     - CI would take about four times its aim with 1500 strobes a sub-ADC sample.
     - moderate
     - Thresholds are found by bisection (at most 10 steps of 2 conversions) and the warm-up is bounded.
     - CI's own run time, recorded in the README.
   * - 10
     - A tone within fs/16384 of fs/4 or fs/2 is trimmed away with the offsets.
     - moderate
     - None, since the swap is periodic. The datasheet states the limit under Known limits, with the
       run below.
     - ``make model-tone``, outside CI, on the model's nominal stage with offsets of 0.75, -0.5, 0.25
       and -1.0 LSB planted: a trim on the calibration sine gave corrections of 3, -2, 2 and -4 quarter
       LSB and 54.24 dB of SNDR after trim, a trim on a tone at fs/4 gave -101, 11, 107 and -17 quarter
       LSB and 18.71 dB.
   * - 11
     - A 1 us warm-up at 5 MS/s measures a stage whose bias and CMFB are still settling.
     - moderate
     - Every whole-stage bench warms up for at least 2 us and 20 conversions. Case 20 of the third
       table later cut this to what the bench shows settled.
     - ``residue_error_idle``, with ``residue.warm_delta_mv``: two zero-input conversions of one
       configuration before the levels.

Second review
-------------

A second reading of the plan and the specification found three more cases. Each was checked against
the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - The trim averages the folded residue, which carries the harmonics of an ordinary input. A
       full-scale sine at fs/12 gives configuration means of +21 and -21 LSB with no offset at all,
       and the trim then adds those errors to the output.
     - serious
     - The trim accumulates only while a trim-enable input is asserted with a calibration signal whose
       folded harmonics avoid fs/4 and fs/2, and holds its corrections in normal reception.
     - ``logic_sim`` runs a full-scale sine at fs/12 with ``trim_en`` low and checks that every
       correction is unchanged (rows ``logic_bench`` and ``logic_checks``).
   * - 13
     - The back-end code has no defined latency, so a real back end adds B(n - L) to 64 D1(n) and credits
       it to the wrong configuration unless L is a multiple of 4.
     - serious
     - The latency L of ``b`` is defined in ph1 clocks, and ingaro_logic delays D1 and cfg by L. The
       model's back end delivers ``b`` with the same nonzero L.
     - ``logic_sim`` with L = 5, which checks every output word against the D1 and k of its own
       conversion, and ``dnl_trimmed`` (``model``, L = 5).
   * - 14
     - At quarter bias the preamp current falls to a quarter while its rppd loads stay, so the gain falls
       to about 0.75 and the 3-sigma threshold error reaches 49 mV. The input capacitor's division
       against the gate capacitance makes it worse, and no bench checked thresholds in idle.
     - serious
     - The preamp load grows when ``idle`` is high, so the gain holds, and the input capacitor is sized
       against the preamp's gate capacitance.
     - Rows ``threshold_*_idle`` (``subadc_mc`` at 5 MS/s with ``idle`` high) and ``preamp_gain`` at
       ``idle`` 1.

Review of the first cut
-----------------------

The first cut of the whole stage was read as a designer would read it, from its netlists, its benches and
the waveforms of a sign-off run on a clean clone. Each case below names the run that now covers it. The
figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - The comparators track the input through a 2/0.13 and 4/0.13 um gate into 144 fF, 126 MHz at
       ss_cold, so with the preamp they lag about 1.7 ns and a full-scale 9.7 MHz sine moves their
       thresholds by about 50 mV at its zero crossing. Only ``stage_sine`` at tt ran a fast input.
     - serious
     - A 2/0.3 um NMOS and 3/0.2 um PMOS input gate, each at the length where it conducts best at
       mid-rail, a 6/0.25 um pair behind 80 fF input capacitors, and 12 kohm loads at 40 uA a side. The
       shift at ss_cold fell from 33.4 to 5.5 mV.
     - Row ``comparator_skew`` (``comparator_skew``): the largest threshold shift under the slope of a
       full-scale 9.7 MHz sine, both signs, at every corner and in both modes, at most 15 mV, and
       ``comparator_bandwidth`` (``comparator_gain``).
   * - 16
     - The residue bench reached at most 0.42 V of residue, while a threshold at the edge of the
       redundancy gives up to 0.5 V.
     - serious
     - ``residue`` forces the stage code one step off for a residue of +/-0.49 V at every code from -3
       to +3, in every configuration and both signs.
     - Rows ``residue_error`` and ``residue_error_idle`` (``residue``) at every corner.
   * - 17
     - The OTA gain was 61.6 dB at ff_hot, the common-mode phase margin 36.9 degrees at ss_cold with the
       positive loop through the array, and the output common mode up to 76 mV off, which left 0.06 mV of
       the residue budget for the layout.
     - serious
     - Own tail mirror, cascode bias with the cascode's L, wider cascodes and second stage, a tracking
       common-mode replica and smaller sense capacitors. Gain 73.7 to 84.9 dB, common-mode phase margin
       at least 51 degrees, static common-mode error -5 to -16 mV (``ota_loop``).
     - Rows ``ota_dc_gain``, ``cm_phase_margin``, ``phase_margin``,
       ``ota_bandwidth`` (``ota_loop``), ``ota_cm_error`` (``ota_cm``) and ``residue_error`` at every
       corner, ``ota_offset`` (``ota_offset``, 30 samples).
   * - 18
     - The sampling devices were 80/0.6 um (45 ohm) for 100 fF units, with two 20 pF boot capacitors
       and a 19 pF reservoir a side, about 0.04 mm2 and 0.3 mW.
     - moderate
     - 44/0.6 um sampling devices, two 12.2 pF boot capacitors and a 9.4 pF reservoir a side, sized for
       the 0.25 mW budget of the phase generator, switches and decoder (0.249 mW at tt). Ron rose to 80 to
       90 ohm at tt, over the plan's 60 ohm, and ``sampled_sfdr`` fell to at least 81.4 dBc on the schematic
       (67.0 dBc on the extracted core in the last clean-clone run). The area of
       the two switches fell from 0.080 to 0.045 mm2.
     - Rows ``sampled_sfdr`` and ``boost_peak`` (``sfdr``) at every corner, and the device area of every
       cell in the README (``make area``).
   * - 19
     - The non-overlap of the phases was 0.38 ns at ff_hot in a scratch run, and no bench printed it.
     - moderate
     - Both phase starts wait for a long-channel delay cell, each phase waits for the other's complement,
       and the bootstrapped switches drive their own turn-off gates from ph1, so ph1b is lightly loaded.
       The shortest non-overlap is 0.505 ns (ff_hot), the longest 1.16 ns (ss_hot), and ph1e leads ph1
       by 0.25 to 0.51 ns.
     - Rows ``phase_nonoverlap``, ``phase_lead`` and ``boot_turn_off`` (``phases``, the whole stage as load) at every corner and in both modes.
   * - 20
     - 40 of the 105 conversions of each 20 MS/s stage run were warm-up.
     - moderate
     - The warm-up is 10 conversions from power-up (0.5 us at 20 MS/s, 2 us at 5 MS/s), which the
       extracted core settles within: two zero-input conversions of one configuration at its end agree
       within 0.028 mV at every corner in the last clean-clone run.
     - Row ``warm_up`` (``residue.warm_delta_mv``, at most 0.1 mV) at every corner and in both modes.
   * - 21
     - The output reset left 80 to 180 mV of a 0.42 V residue on the output through ph1, so each amplify
       started from the one before.
     - moderate
     - The first-stage outputs of the OTA are shorted in ph1, so the Miller capacitors drop the last
       residue, and the output is within 4 mV of zero 5 ns into ph1 at tt.
     - ``residue`` alternates the residue between +0.49 and -0.49 V from one conversion to the next;
       row ``overrange_recovery`` (``overrange``) at tt.
   * - 22
     - The operating point of ``ota_cm`` converged only through ngspice's transient fallback.
     - moderate
     - ``ota_cm`` powers up from 0 V in 20 ns and warms up before its kick, as the stage benches do.
     - Rows ``ota_cm_recovery`` and ``ota_cm_error`` (``ota_cm``) at every corner.
   * - 23
     - A size note disagreed with its device (a 15 fF refresh called half of a 10 fF sense capacitor).
     - minor
     - Every size note of the OTA was rewritten against its device. The notes of the comparator, the
       phase generator and the bootstrapped switch were rewritten with their new sizes.
     - Reading of every schematic's notes against its netlist.
   * - 24
     - CI took 101 minutes and 702 CPU-minutes on 8 cores, within 20 minutes of its limit before the
       extracted core, and would not land on 2 cores.
     - serious
     - The residue rows run on the core with the stage code forced and the words set through the
       decoder's output gates, the warm-up is as long as the stage needs, the six thresholds of a sample
       are searched in one transient, the whole-stage benches run at a relaxed tolerance with KLU, the
       core benches simulate the extraction with its fingers merged, every ngspice run uses one thread,
       and the stage, core, ``sfdr`` and ``phases`` benches integrate with the trapezoidal rule.
     - CI's CPU-minutes and wall time of the last clean-clone run, in the README: 179 CPU-minutes
       and 23.4 minutes on 8 cores with the drawn core (commit 78f73b2), within the plan's 200
       CPU-minutes and 45 minutes.

Review of the drawn core and of the model and trim plan
-------------------------------------------------------

The landed stage, with its core drawn and extracted, was read from its netlists and from the waveforms of
a clean-clone sign-off run, and the plan's model, trim logic and verification were worked through concrete cases against the
specification. Figures below are from the clean-clone sign-off run of commit d73f57d unless a case
names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 25
     - A planted cascode fault at 50 dB of OTA gain escapes ``dnl_trimmed``. The gain error splits a gap
       of 0.87 LSB at each threshold over two codes, a DNL of 0.43 LSB, and only the noise draw would
       fail the row.
     - serious
     - The planted fault ties the gates of the first stage's NMOS cascodes to the PMOS cascode bias,
       which takes the OTA gain to 24.1 to 38.3 dB over the four corners and both modes (``ota_loop`` on a
       patched copy, schematic). A trial with the PMOS cascodes on the wrong net
       instead left 73.9 dB and would not be caught. The design is unchanged.
     - The ``[[fault]]`` entry ``cascode_bias`` on ``dnl_trimmed`` at every corner. Under it the model's
       own OTA run gave 35.0 to 38.3 dB, ``dnl_lsb`` 1.72 to 2.98 LSB and ``dnl_quiet_lsb`` (noise draw
       off) 1.34 to 2.46 LSB, where the clean run gave at most 0.22 and 0.074 LSB.
   * - 26
     - The trim is never exercised: the core's configuration offsets differ by about 0.04 LSB, so every
       correction rounds to zero, and a sign-reversed trim, one never applied, or one whose k is a
       conversion late all pass.
     - serious
     - The logic bench adds offsets of its own with quarter fractions to the model's residue, checks every
       correction and every output word against its own arithmetic, and runs a full trim, a run cut
       short, ``trim_en`` raised again, ``swap_en`` held low after a trim and toggled in a run. k is
       captured on the edge that captures D1.
     - Rows ``logic_bench`` and ``logic_checks`` (``logic_sim``), and the ``[[fault]]`` entry
       ``trim_mean``. Other changes planted on copies outside CI (k a conversion late, the sign reversed, D1
       one edge short, a cut run applied, truncation for rounding, a run one code short, either clamp
       left out) each failed the bench.
   * - 27
     - ``model_agreement`` fails on the model's own noise draw, 0.74 mV rms at the residue, and the value
       held by the next stage differs from the amplifier output by up to 1.75 mV.
     - moderate
     - ``model_match`` runs the model with its noise draw off and reads the amplifier output 0.2 ns before
       ph2 falls with the stage code forced.
     - Row ``model_agreement`` (``model_match``) at tt.
   * - 28
     - CI's CPU time depends on the machine: the same clean-clone run took 179 CPU-minutes on one
       machine and 328 on a 2.0 GHz one, and the model, its fault and the flow would add 26 to 35
       CPU-minutes.
     - moderate
     - The model is compiled once in the build, its core runs are counted in conversions, the 5 MS/s
       offsets are taken once at tt, and the README gives each recorded time with its processor.
     - The CPU time of the clean-clone run and of each new bench, in the README: 431 CPU-minutes for
       the run of 5d173f8 on a 2.0 GHz machine, of which the model, its fault, ``model_match``, the flow
       and the logic benches took about 47, about 12% of the rest. On 2 cores the run would take about 215
       minutes, over CI's 120, which stands open in ``signoff/pending`` (``ci_time``).
   * - 29
     - A 9-bit output rounds every correction to a whole LSB, so offsets under 0.5 LSB stay and leave a
       tone at fs/2.
     - moderate
     - The output word keeps two fractional bits, 11 bits in quarter LSB, and the 9-bit code is its
       rounding. DNL is taken from the code, INL and SNDR from the word.
     - Rows ``dnl_trimmed``, ``inl_trimmed`` and ``sndr_nyquist`` (``model``) at every corner.
   * - 30
     - Without a trim enable the logic trims on live data, whose 18 LSB rms of signal leave each run's
       estimate about 0.25 LSB off.
     - minor
     - ``trim_en`` is a port of the logic and of the d_cosim vectors (17 bits in, 18 out). The
       whole-stage benches hold it low with ``b`` constant.
     - ``logic_sim`` (a full-scale sine at fs/12 with ``trim_en`` low leaves the corrections unchanged),
       and the whole-stage benches ``stage_ramp``, ``stage_sine`` and ``stage_power``.
   * - 31
     - The first-stage reset of the OTA barely conducts at mid-rail at ss_cold, and at 20 MS/s the output
       still holds 21 to 75% of the last residue at the end of ph1.
     - moderate
     - Reset devices of 5/0.3 um (NMOS) and 5/0.2 um (PMOS), the lengths where each conducts best at
       mid-rail, drawn in the core. ``residue`` at ss_cold at 20 MS/s on the extracted core then leaves
       2.4% of the residue, where it left 75.5%.
     - Row ``reset_fraction`` (``residue``, ``core_residue``): the differential output 0.2 ns before ph2
       rises at most 5% of the residue before it, at every corner and in both modes.
   * - 32
     - The output common mode of the extracted core at the end of amplify was 0.653 to 0.674 V at ff_hot,
       because the CMFB's 5 fF sense and 7.5 fF refresh capacitors were small against the extracted
       capacitance of their switch nodes, while ``ota_cm_error`` judged only the schematic.
     - moderate
     - Sense and refresh capacitors of 20 and 30 fF with about 460 fF from ``ctl`` to vss, so the loop's
       sense ratio and crossover stay, refresh switches at the lengths that conduct at mid-rail, narrow
       switches on the ``ctl`` side to cut their channel charge, and ``ctl`` drawn as the screened top
       plate of its capacitor and taken out to both sides. The common-mode phase margin stays at least
       53 degrees on the schematic.
     - Row ``output_cm`` (``residue``, ``core_residue``): the output common mode 0.2 ns before ph2 falls
       within 25 mV of ``vcm`` at every corner and in both modes.
   * - 33
     - The operating point of ``ota_loop`` at ss_cold converged only through ngspice's transient
       fallback.
     - minor
     - The control-gate tie is no longer clamped, which had opened the common-mode loop during gmin
       stepping, and the bench solves with a 100 Gohm shunt from the gmin or source steps. The operating
       point with the outputs held at 0.3 and 0.9 V still falls back at ss_cold at 20 MS/s, and that
       figure stands in ``signoff/pending`` (``ota_swing_gain``).
     - ``ota_loop`` at ss_cold, whose log in the clean-clone run shows no transient fallback.

Review of the model, the logic and the datasheet
------------------------------------------------

The stage with every row of the specification met, its model, its trim logic through the flow and its
datasheet were read from their netlists, from the waveforms of a clean-clone sign-off run of commit
e32c8c7 and from scratch runs, and the work planned beyond the specification was worked through
concrete cases. The cases of that review that concern the back end and the new modes are taken up with
them. Figures below name their runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 34
     - CI cannot land on a machine of 2 cores. The clean-clone run of 5d173f8 took 431 CPU-minutes and
       61.5 minutes on 8 cores of a 2.0 GHz machine, at least 215 minutes on 2 cores, where CI has 120,
       and every later step adds simulation.
     - serious
     - Each bench cut to what its row needs, with its figures before and after at every corner it
       touches in the design notes (Simulation time): the core's own residue bench on four codes, the
       residue, overrange and mode-change benches at a 1 ns step at 20 MS/s, a start-up bench that
       steps with its ramp, the stage power over two turns of the swap, ``ota_cm`` at a hundredth of the
       period, the model's threshold search on the trapezoidal rule. The run is still over 200
       CPU-minutes, because the whole-stage benches, the sub-ADC's mismatch samples, ``sfdr``,
       ``phases`` and the residue benches need their accuracy and conversions. The clean-clone run of
       b9d82af took 414.9 CPU-minutes, and ``ci_time`` stays open with the figure of each recorded
       attempt.
     - The clean-clone run's CPU-minutes and wall time with the processor, and the CPU time of every
       bench at every corner, in the README (Simulation time), and ``ci_time`` in ``signoff/pending``.
   * - 35
     - The trim is never exercised at the converter level: the model's configuration offsets come from
       the nominal core, every correction rounds to zero, and no file shows what the swap and the trim
       buy.
     - serious
     - ``model`` prints DNL, INL and SNDR over its 20 seeds of unit mismatch with the swap held, with
       the swap and no trim, and with both. ``make model-offsets`` records the core's configuration
       offsets under the kit's device mismatch for the same seeds, and the datasheet's Trim section
       says what each buys.
     - ``model`` (``dnl_held_lsb``, ``dnl_untrimmed_lsb`` and the others) at every corner, and the run
       of ``make model-offsets`` on commit 6c46597 (common offset -24.1 to +25.6 mV at the residue, each
       configuration within 0.047 mV of the mean of the four).
   * - 36
     - ``sfdr`` read the voltage across unit 0 0.5 ns after ph1 falls, when both plates float, though
       amplify transfers only the differential top-plate charge fixed when ph1e falls. The row's 2.2 dB
       of margin at ss_cold was the reading's, and the fall from 67.0 to 64.2 dBc after the OTA repair
       was never explained.
     - moderate
     - The row reads the mean differential voltage across the four units of each side 0.1 ns after ph1e
       falls, and the old reading stays printed as ``sfdr_floating_dbc``. The extracted core with its
       code forced on the same sine follows the new reading (0.088 mV rms against 0.206 mV at ss_cold).
       The fall came from the open-loop OTA of that bench, which settles more slowly with the larger
       CMFB capacitors and drifts the floating top plates.
     - Row ``sampled_sfdr`` (``sfdr``) at every corner, and ``make sfdr-residue`` at ss_cold and tt on
       commit cbba3e8 (design notes, Sampled SFDR read on floating plates).
   * - 37
     - Up to 0.3 mV of the residue error at the hot corners is a level error of the DAC that no budget
       line names: the error falls by about 0.1 mV for each step of the stage code.
     - minor
     - The residue benches print the slope per step of D and the gain error of a fit of the error.
       Reference settling, leakage at 105 C and the top-plate switches' leakage were ruled out in
       scratch runs, and the error is set in the top plates' differential charge early in amplify. The
       device that causes it was not found and stands open. It takes 0.30 mV of the 2 mV budget, from
       the 0.3 mV line of signal-dependent charge.
     - ``dac_slope_mv`` and ``gain_error_pct`` of ``residue`` and ``core_residue`` at every corner in
       both modes, and ``dac_level_source`` in ``signoff/pending``.
   * - 38
     - The model's settling factor came from a step run of the OTA schematic that gave 18 or 2431 ppm
       at ss_cold with the same devices in another order.
     - moderate
     - The model's core run adds eight conversions at the full residue (D = -3 and +3, both signs, every
       configuration), and the factor is the fitted ratio of their residue to the model's own
       finite-gain residue at the OTA's AC gain, with the last residue's memory and a common offset
       taken out, held at most 1. The step run is gone. Under the planted cascode fault the ratio rises
       to 1.056 to 1.081, the factor stays 1, and the model keeps the fault's whole gain error.
     - ``settle_error_ppm`` of ``model`` at every corner and of ``model_match``, the row
       ``model_agreement``, and the fault ``cascode_bias`` on ``dnl_trimmed``.
   * - 39
     - The loop bench ran the OTA schematic on an idealised network. The extracted core had 35.7
       degrees of CM margin.
     - serious
     - Bench on the extracted core. Sinks at 200 uA, 9.3 kOhm zero resistors, loads at L = 0.3 um.
     - ``phase_margin``, ``cm_phase_margin``
