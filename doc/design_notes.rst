Design notes
============

Each entry is a design failure met while the stage was built, with its cause and the fix. Figures name
the bench and corner that showed them, on schematic netlists unless the entry says extracted.

Bias generator
--------------

Output current followed the supply
   The first cut ran M1 and the output sinks in weak inversion at L = 1 um. Drain-induced barrier lowering
   moved every output by 3% for 50 mV of supply, and the sinks disagreed with M1 by 25%. The mirrors now use
   L = 4 um, and each output has a cascode whose gate is the loop node ``gate2``.

Start-up never let go
   The start-up sensed ``vref`` with a short device, whose threshold lies above the 0.29 V that ``vref``
   reaches. The start-up kept injecting current and the output ran at 16 uA. The sense device is now a
   4/4 um copy of M1, so it turns the start-up off only once the loop carries most of its current.

The loop oscillated after start-up
   Seven output mirrors hung on ``vref`` put about 2.7 pF on a node of 30 kohm inside the M1-M2 loop. With
   the high-impedance ``gate2`` node this gave two slow poles, and ``bias_startup`` showed a relaxation
   oscillation of 0.4 to 27 uA. A separate diode M9, fed by M8 from the PMOS mirror, now drives the outputs,
   and 0.5 pF on ``gate2`` makes that node the dominant pole.

Fingers wider than 10 um
   The MOS model is valid up to 10 um a finger, and a 48 um single finger in the OTA carried 2.5 times its
   mirrored current. Every device wider than 5 um is now drawn with fingers of 5 um or less.

Start-up half on at 1.32 V and -40 C
   At the crossed corner ss with 1.32 V and -40 C the 0.5/10 um start-up load pulled the sense node
   harder than the quarter-size sense device could hold it, so the start-up device stayed half on and the
   loop oscillated between 10.2 and 13 uA with a period of 2.5 us (``bias_startup``, 15 us to settle).
   The load is now 0.5/40 um. ``bias_startup`` settles within 0.16 us at the four corners and the six
   crossed corners, where the first cut took 0.81 us at ss_cold.

OTA
---

Operating point collapsed to an all-off state
   With the inputs tied straight to the outputs, the operating point of the loop bench fell to a state
   with every device off. The bench now ties the top plates to ``vcm`` plus half the differential output
   through DC-only inductors and gives a ``.nodeset``.

NMOS mirrors at L = 1 um were inaccurate
   The tail ran 15% low and the sinks 25% high. Every NMOS mirror now uses L = 2 um.

Passive common-mode sense fed the first stage with the wrong sign
   A switched-capacitor sense feeding the first-stage loads directly closes a positive loop through the two
   inverting stages. An NMOS and PMOS-diode mirror now inverts the control.

Fixed loads above the pair current at ss_cold
   The common-mode control can only add load current, so with fixed loads above the pair current at
   ss_cold it saturated and the outputs latched low. The fixed share was cut to about 60%.

Common-mode loop too fast
   The cut above raised the common-mode crossover to 72 MHz at 44 degrees. The control device now runs in
   strong inversion.

Gain fell at the hot corners
   The window between the tail and the first-stage output left the input pair and the tail 0.12 to
   0.17 V against a saturation voltage of 0.19 to 0.22 V at ss_hot and ff_hot, while the NMOS cascode kept
   0.5 V and the PMOS cascode went into triode. The DC gain was 68.8 dB at ss_hot and 57.7 dB at ff_hot
   (``ota_loop``). The tail now has its own 1:7 mirror (120/2 um on ``vbt``), the cascode bias device has
   the cascode's L, the PMOS cascode bias is 3/0.4 um, and the cascodes and the second-stage devices
   (160/0.3 um) are wider. The gain is now 73.7 to 84.9 dB at the four corners in both modes.

Tail bias shared with the output sinks
   The sinks' gate-drain capacitance coupled the output common mode into the tail current through the
   shared gate net. A separate ``vbt`` net raised the common-mode phase margin by about 4 degrees.

Output common mode ran away in the stage
   The input common mode follows the output common mode through the capacitor array, and the tail's low
   output resistance turns that into first-stage current. This second, positive common-mode loop was not
   in the AC bench, which held the top plates. In the whole stage the output common mode fell to about 0 V
   in every ph2 and stayed there in ph1, and the residue was wrong by up to 220 mV (``residue`` at tt).
   At ss_cold the start of ph2 pulls the top-plate common mode down by about 0.15 V, the tail falls to
   0.03 to 0.05 V and the pair current collapses. The first stage had a fixed load of 25 uA a side that the
   common-mode control could not turn down, so once the pair carried less than that the state held itself.
   The loads are now wholly driven by the common-mode control (18/0.5 um, 43 uA), so the control can take
   them to zero when the pair starves, and the sense capacitors are 10 fF. The bench ``ota_cm`` kicks the
   common mode and shows recovery at every corner (row ``ota_cm_recovery``).

Output common mode set by a replica ratio that did not track
   The output common mode settled 40 to 76 mV away from 0.6 V. The cascode bias drew its 4 uA from the
   tail, the tail ratio drifted from 6.3 to 7.4 over the corners at L = 1 um, and the common-mode mirror
   saw 0.25 V more drain voltage than the loads at ff_hot. The tail is now at L = 2 um, a copy of the PMOS
   cascode sits in the common-mode mirror, the replica ratio is 15% under 1:7 and the control device runs
   in moderate inversion. The static error is now -5 to -16 mV (``ota_loop``) and ``ota_cm_error`` holds
   it under 25 mV in the MDAC.

Common-mode loop slowed by wide loads
   64 um loads put about 0.5 pF on ``vpl``, and the common-mode phase margin fell to 22 to 37 degrees.
   The loads are now 36 um and the sense and refresh capacitors 5 and 7.5 fF, for at least 51 degrees.

Common-mode sense without reach at ss_cold
   With 2.5 and 3.8 fF sense and refresh capacitors the start of ph2 pulled the top plates to 0.32 V and
   the tail to 0.04 V at ss_cold, and the output common mode swung by -316 mV. 5 and 7.5 fF give a
   common-mode error of 16.9 mV there.

Loop bench settled in a collapsed state
   With its hint on the common-mode gate at 0.65 V, the operating point of ``ota_loop`` at ss_cold settled
   with the first-stage outputs at 0.04 V and the outputs at a rail, and the AC figures described a state
   the stage never has. The hints are now 0.55 V on the first-stage outputs and 0.45 V on the gate, and
   the bench prints 0 for every loop figure when the output common mode is more than 200 mV off, so such a
   state fails its rows.

Swing operating point at ss_cold
   ``ota_loop`` measures the gain with the outputs held at 0.3 and 0.9 V from a second operating point.
   At ss_cold that point falls into gmin and source stepping failures and the bench prints 0, while
   ss_hot and ff_hot give 72.6 dB. Stepping the swing from the first operating point kept the hold
   capacitors of the earlier AC runs and gave nonsense. The figure has no row until its operating point
   converges at every corner, and it stands in ``signoff/pending``.

Extra capacitor on the common-mode gate
   A capacitor on the common-mode control gate kept the small-signal gain but cut the control's reach, and
   at ss_cold the output common mode alternated between two states on alternate conversions, a 320 mV
   error. It was removed.

Output held the last residue through ph1
   The 4/0.3 um reset across the outputs fought the second stage, whose differential drive the Miller
   capacitors held on the first-stage outputs. In ``residue`` 50% of a 0.49 V residue stayed on the
   output through ph1 at ss_cold, so each amplify started from the conversion before, and the error of a
   conversion depended on the sign of the one before by about 0.7 mV. A 1/0.13 and 2/0.13 um transmission
   gate now shorts the first-stage outputs in ph1. In ``overrange`` at tt the output is within 4 mV of
   zero 5 ns into ph1 after a 0.49 V residue, and the error after the overrange fell from 0.60 to 0.36 mV.

First-stage reset off at ss_cold
   The first-stage outputs were shorted in ph1 by a 1/0.13 and 2/0.13 um transmission gate, which is
   nearly off at mid-rail at 1.08 V and -40 C (2.3 uS/um for the NMOS at L = 0.13 um against 40 uS/um at
   0.3 um). ``residue`` on the extracted core at ss_cold at 20 MS/s left 75.5% of the last residue on the
   output at the end of ph1, where the longer ph1 in idle left 0.3%. 5/0.3 um NMOS and 5/0.2 um PMOS
   devices, the lengths where each conducts best at mid-rail and the widest that fits the row, leave
   2.3%, and 4 um left 4.0% (row ``reset_fraction``).

Common-mode sense smaller than its wiring
   On the extracted core the output common mode at the end of amplify sat 53 to 74 mV above ``vcm`` at
   ff_hot, because the 5 fF sense and 7.5 fF refresh capacitors of the CMFB were small against the
   wiring of their switch nodes. They are now 20 and 30 fF, with about 460 fF from ``ctl`` to vss, so the
   sense ratio against the 155 fF gate of the control device, and the common-mode crossover of 25 to
   35 MHz, stay as they were. ``ctl`` is the top plate of that capacitor, whose vss plate screens it
   from the routing below, and leaves it on both sides alike.

Common-mode pole of the larger capacitors
   The 0.13 um refresh switches into 30 fF put a pole near 40 MHz, and the common-mode phase margin at
   ss_cold fell to 39.7 degrees (``ota_loop``, schematic). 1/0.3 um NMOS and 2/0.2 um PMOS switches on the
   ``vcm`` and output side give 54.8 degrees.

Switch charge on the control node
   With wide switches on the ``vref`` and ``ctl`` side, where the NMOS conducts alone, their channel charge
   moved the output common mode by +15 and +27 mV on the schematic at ff_hot (``ota_cm``) and by +28 and
   +35 mV on the extracted core (``residue``). 0.5/0.3 um NMOS and 0.5/0.2 um PMOS switches there, and a
   sink bias device of 1.95/2 um (2.02 before) that moves the static offset a few mV lower, bring the
   extracted core to 15.8 and 20.6 mV (row ``output_cm``). A 1.88 um device had overshot, with
   ``ota_cm_error`` at 25.2 mV at ss_cold.

Warm-up lengthened by a one-sided control route
   With ``ctl`` routed to one side only, the output common mode sat at the rail for about seven
   conversions after power-up at ss_cold, and ``warm_up`` gave 0.103 mV. The symmetric route and the
   lower sink bias together brought it to 0.055 mV. Both were changed at once, so their shares are not
   known.

Loop bench operating point with the larger capacitors
   The larger CMFB capacitors alone tipped the operating point of ``ota_loop`` at ss_cold into ngspice's
   transient fallback, which leaves the DC-only ties open and ended with the common mode 476 mV off. The
   tie of the control gate is no longer clamped, because the clamp opened the common-mode loop during
   gmin stepping, and the bench solves with a 100 Gohm shunt from the gmin or source steps. The
   operating point of the loop now converges at every corner. The one with the outputs held at 0.3 and
   0.9 V still falls back at ss_cold at 20 MS/s, and that bench then prints no swing gain.

Redraw of the CMFB
   The new capacitors first broke TM1.b spacing at the sense capacitor's strap and left an M4.b notch at
   the refresh capacitor's via, mended by raising the strap 0.2 um and aligning the via with the switch
   pin. The switch pitch grew from 4.0 to 4.2 um for Metal2 spacing, and the core keeps its 168 x 201 um.

Common-mode error over its row at a crossed corner
   ``ota_cm`` had not been run at the crossed corners before. At ss with 1.32 V and -40 C (``make
   crossed`` on commit f0c2e53, schematic) the output common mode ended 25.6 mV from ``vcm`` at
   20 MS/s, over the 25 mV of ``ota_cm_error``, and 19.8 mV in idle, while the locked corners give at
   most 21.9 mV (ss_cold). The bench's longest step had just changed from a 250th to a hundredth of the
   period, which moved the error by at most 0.15 mV at the locked corners, so the step is not the
   cause. The cause was not traced and no fix is made yet, and the miss stands in ``signoff/pending``
   (``crossed_ota_cm_error``).

Loops of the drawn core under their margins
   The loop bench ran the OTA schematic without wire loads, on an idealised network, and rebuilt its
   common-mode figure from Tian's run instead of taking it at the CMFB device. Broken at the input-pair
   and CMFB gates of the extracted core, with the core's switches, the bootstrapped switches and the
   next-stage load (``ota_loop``, scratch runs at the four corners), the common-mode loop had 35.7 to
   42.9 degrees, the differential loop 50.7 degrees at ff_hot and its crossover 64.3 MHz at ss_hot.
   The drawn OTA adds about 53 fF on each first-stage output, 46 fF on ``vpl`` and 53 fF on ``ctl``,
   but a scratch run with every wiring capacitor taken out of the netlist gained only 2 to 5 degrees,
   so the real network took the rest. The output sinks now run at 20 times MB2 (200 uA at tt), which
   lifts the second pole, the nulling resistors are 36 squares of rppd (about 9.3 kOhm), which moves
   the zero to about 200 MHz, and the load mirror M9, M10 and M16 is at L = 0.3 um, which takes 40% of
   the gate capacitance off ``vpl``. The same runs then gave at least 48.4 degrees (common mode),
   58.4 degrees (differential) and 72.1 MHz, and the OTA draws 0.68 mW at tt, not 0.54. A ``ctl``
   capacitor of twice the area reached 48.7 degrees, but it slowed the refresh that lifts ``ctl`` from
   0 V after power-up, and at ss_hot at 20 MS/s the output common mode left the rail only after 12
   conversions (``residue``: 158 mV on ``output_cm_mv``, 0.41 mV on ``warm_delta_mv``).
   The figures are those of the merged extraction that sign-off simulates. The finger-by-finger
   extraction gives others (39.6 and 55.8 degrees at tt before the change, against 38.3 and 53.5). In
   a scratch run at tt the kit's model gave one input-pair device of three fingers 6% less gate
   capacitance than three devices of one finger.

Comparator
----------

Gate capacitance swallowed the input
   With 48 fF input capacitors only 0.46 of the input reached the preamp gates, so the gain was 2.2. The
   Miller-multiplied overlap of the pair adds about 5.4 fF a side. A 4.6 fF MIM neutralisation capacitor
   now crosses each gate to the opposite drain, and the input capacitors are 144 fF, so 0.81 of the input
   reaches the gates.

Threshold moved with the input slope
   The input gate's 2/0.13 um NMOS barely conducts at mid-rail with 1.08 V at -40 C, because the lv
   threshold is highest at minimum length, and it fed 144 fF in series with an 8/0.5 um pair into a
   26 kohm, 15 uA preamp. Under the slope of a full-scale 9.7 MHz sine the threshold moved by 33.4 mV at
   ss_cold (``comparator_skew``). The gate is now a 2/0.3 um NMOS and a 3/0.2 um PMOS, where each conducts
   best at mid-rail, the pair is 6/0.25 um with 80 fF input capacitors, and the loads are 12 kohm at
   40 uA a side. The auto-zero stores the smaller pair's offset. The shift is now at most 5.5 mV, and the
   tracking bandwidth at 20 MS/s at least 403 MHz.

Threshold search stopped at clock edges
   The single-transient threshold search first stepped its input with a B-source built on
   ``floor(time)``, which jumped 50 ps after each clock edge, and 4 of 30 samples stopped with a timestep
   too small. The steps now come from pulse windows that change between clock edges, and the clock
   edges take 200 ps. One sample in idle still stopped at a strobe edge with KLU, and ran with the
   default solver, which ``subadc_mc`` now uses.

Phase generator hints out of date
   The comparator benches hinted the phase generator's ``hold1`` node low, as in the first cut, where it
   followed ph1. It now follows ph1b, so the hint fought the operating point, and ``comparator_gain``
   stopped at tt with a timestep too small at the first clock edge. The hints now hold ``hold1`` high and
   ``hold2`` low, and its clock edges take 200 ps, as in ``subadc_mc``.

Idle search stopped at clock edges
   With a longest time step of a 25th of the period (8 ns at 5 MS/s) and the default solver, 1 to 4
   idle samples of ``subadc_mc`` in 30 stopped with a timestep too small in the phase generator at a
   clock edge, each run of the 30 at different samples. A 20 fF clock line and a smooth clock each moved
   the failures to other samples. The longest step is now 2 ns in both modes, which let the six samples
   that had failed run.

Parallel search stopped at the first clock edge
   With each comparator on its own input, all six thresholds are searched at once in eight conversions
   (forty-three before). Samples 20 and 22 at 20 MS/s then stopped with a timestep too small at the
   first clock edge, in the phase generator's input inverter. 300 ps clock edges mended sample 22 but
   broke sample 20, and a later start moved the failure with it. A charge tolerance of 1e-15 C, ten times
   below the default, ran both, and all 60 samples at tt ran with it, at 55 CPU-minutes in place of 119.
   No idle sample failed without it, so the tighter tolerance is set at 20 MS/s only, and the clean-clone
   run took 25 minutes for all 60 samples.

Braced sum in a B-source
   In ngspice 45, ``floor(time/{per} - {start/per + 2})`` evaluated as if the braced term had the
   opposite sign, as a test deck showed. The terms are written apart.

Accumulated search level drifted in idle
   With gear steps of up to 8 ns the levels applied by the search drifted by up to 0.2 mV from their
   accumulator. Each threshold is read as the midpoint of the input values that were applied, read
   back, and gave a low and a high decision.

Gain at ff_hot
   The gain fell to 2.68 at ff_hot. The tail now runs at 30 uA with a larger load, for a higher gm/Id.

Hold latch with hysteresis
   A NAND2 latch sat directly on the StrongARM outputs, and its state-dependent load kept a 3 mV input from
   flipping it at ff_hot. Inverters now buffer the StrongARM outputs into a NOR2 latch.

Gain in the quarter-bias mode
   At a quarter of the tail current the rppd loads would leave a gain of about 0.75. A 78 kohm segment in
   series with each 26 kohm load is shorted by a PMOS while ``idle`` is low, so the load is four times
   larger in idle and the gain and the output common mode hold.

Bootstrapped switch
-------------------

Slow turn-on
   The bottom of the capacitor stack floated at the start of track and the lower plate went negative, so
   the gate took about 15 ns to rise. The lower plate is now held at ground until the gate has risen.

Input shorted at turn-off
   The bottom-plate ground switch on ph1b conducted while the sampling devices were still on, a 165 mV dip
   on the input. The plates are now grounded only after the gate has fallen.

Ron not flat
   With the clamped capacitor at the bottom of the stack, its refill switch conducted during turn-on and
   lost 2.7 to 4.6 pC a cycle, more at high input, so Ron varied by 18%. With the clamped capacitor on top
   and the grounded start, Vgs is flat within 25 mV and Ron within 10.7%.

Gate peak at ff_hot
   The turn-off kick and a weak clamp gave 3.03 to 3.11 V on the gate at ff_hot. The series and gate
   PMOS devices are now 20 um, and the clamp diode 8 um with a 3.1 kohm feed, for 2.92 V.

Turn-off overlapped amplify
   The gate discharge device was sized to discharge the 1 pF gate in 2 ns, while ph2 rises about 0.5 ns
   after ph1 falls. The sampling devices then still tied the bottom plates to the input while the feedback
   and reference switches closed. A 100/0.6 um discharge device took the gate to 1 mV 2.5 ns after ph1
   fell, but ``phases`` later showed 1.74 to 1.80 V of drive still on the gate when ph2 rose at tt,
   because ph1b carried about 0.8 pF of sg13_hv turn-off gates and rose slowly. The switch now drives its
   turn-off gates from ph1 through a local 16/0.13 and 8/0.13 um inverter, and a 68/0.6 um device
   discharges the gate, which leaves at most 0.08 V of drive at 20 MS/s and 0.37 V at 5 MS/s
   (row ``boot_turn_off``).

Sized for the power budget
   The first cut sampled through 80/0.6 um devices with two 20 pF boot capacitors and a 19 pF reservoir
   a side, 0.3 mW and 0.08 mm2. The switch's power is its gate charge twice over, once to refill the
   upper capacitor through the clamp feed and once for the lower capacitor. 44/0.6 um devices, two
   12.2 pF capacitors, a 9.4 pF reservoir and a 7.3 kohm feed give 0.249 mW at tt for the phase
   generator, both switches and the decoder (``phases``). Ron is now 80 to 90 ohm at tt, 138 to 160 ohm
   at ss_hot, and ``sampled_sfdr`` was at least 81.4 dBc (ff_hot) on the schematic.

Clamp at high supply and cold
   With a 4/1 um clamp diode a scratch run at ss with 1.32 V and -40 C put the gate at 3.00 V, because
   the diode's threshold is highest there. A 5/1 um diode gives 2.93 V.

Merged units left the top-plate common mode floating
   For a zero, a unit's two bottom plates are shorted together and left floating. With D = 0 all three
   DAC units float, so the only common-mode anchor of the top plates is the feedback unit on the output,
   and the positive common-mode loop through the OTA input pair has a feedback factor near 1 instead of
   0.23. In ``residue`` at tt the output common mode swung from 1.18 V to 0.14 V inside one ph2 whenever
   two or three units were merged, and the residue of the D = 0 and D = +/-1 levels was wrong by up to
   80 mV and depended on the conversion before. Each merged pair is now also tied to ``vcm`` by a
   4/0.3 um transmission gate a side, so every unit holds the top-plate common mode in every code. The
   pair still takes no reference charge.

Phase generator
---------------

Non-overlap spread over the corners
   The gate delays that set the non-overlap change by a factor of 2.4 from ff_hot to ss_cold, which left
   almost no room in the plan's 0.4 to 1.0 ns window. With lumped loads a scratch run gave 0.38 ns at
   ff_hot. Both phase starts now wait for a ``dlygate4sd3``, whose long-channel stages spread by 1.8 times
   from ff_hot to ss_hot against 2.1 for plain inverters, and ph1 rises with ph1e through a NOR of the
   direct and delayed branches, so only its fall lags.

Complements late on the shared lines
   The first ``phases`` run at tt gave 0.19 ns from ph2 to ph1e and 0.21 ns from ph1 to ph2 when the
   complements were counted, because ph1b carried the sg13_hv turn-off gates of both switches and rose
   0.21 ns after ph1. The switches now drive those gates from ph1 themselves, and each phase waits for
   the complement of the other (``nor2b`` on ph1b and ph2b). The shortest non-overlap is now 0.505 ns
   (ff_hot) and the longest 1.16 ns (ph2 to ph1 at ss_hot), which is over the plan's 1.0 ns and costs only
   track time.

MDAC switches
-------------

Top-plate switch at 0.6 V
   At ss_cold (1.08 V, -40 C) a 10/0.13 um NMOS at 0.6 V has 190 kohm, because its gate drive is below
   threshold. The lv devices have a lower threshold at longer L, so L = 0.3 um gives 6 kohm for the NMOS and
   4 kohm for the PMOS. The top plates are shorted to each other by a 10/0.3 um transmission gate and held at
   ``vcm`` by smaller ones. The top-plate voltage stays at ``vcm``, so the switch resistance is linear and
   adds only a fixed delay of about 0.5 ns at ss_cold to the sampling, well inside the redundancy.

DAC level error in the top-plate charge
   Fitted over the measured conversions of ``residue`` (error = a + g times the ideal residue + s times
   D, printed as ``gain_error_pct`` and ``dac_slope_mv``), the residue error falls by about 0.1 mV for
   each step of the stage code at ff_hot and ss_hot at 20 MS/s, 0.30 mV at D = +/-3, so the DAC
   subtracts about 0.02% more than Vref there. Scratch runs of the residue deck at ff_hot at 20 MS/s on
   the extracted core, with the plates and references probed, ruled out the three expected sources:

   - Reference settling through the 10 ohm sources and the switches. With 1 ohm sources the slope stayed
     at -0.0992 mV, and 0.2 ns before ph2 falls every DAC bottom plate sits within 65 uV of its source
     voltage on average, which would give a slope of +0.015 mV, of the other sign.
   - Junction leakage at 105 C. The same run at 27 C with the ff devices gave -0.102 mV.
   - Leakage through the top-plate switches. With their gates driven 0.3 V beyond the rails when off
     (a scratch netlist) the slope was -0.087 mV.

   The error is in the top plates' differential charge. Counted as the charge of the four units plus a
   linear parasitic of 1.2 Cu a side, that charge changes between the sampling instant and the end of
   amplify by 0.088 mV times Cu for each step of D, most of the slope, and the change is set within the
   first few ns of ph2, while the top plates swing by up to 190 mV differential and their common mode
   falls to 0.25 V. It is as large at ff at 27 C as at 105 C, and at ss it follows temperature (0.011 mV
   at ss_cold, 0.095 mV at ss_hot), so it follows the OTA's input devices and the top-plate excursion
   more than any leakage. The device that takes the charge was not found in this cut.

   ``residue`` at the four corners in both modes (``signoff sim`` with the deck and post step of
   fa23996, extracted core, one run each) gave these figures, with the CPU time of each run:

   ========  ========  ==========  ============  ==============  ===========  ========
   Corner    Mode      error_mv    dac_slope_mv  gain_error_pct  fit_rms_mv   CPU
   ========  ========  ==========  ============  ==============  ===========  ========
   tt        20 MS/s   0.655       -0.030        -0.106          0.019        282 s
   tt        5 MS/s    0.626       -0.036        -0.102          0.016        300 s
   ss_cold   20 MS/s   0.571       -0.011        -0.099          0.025        287 s
   ss_cold   5 MS/s    0.548       -0.016        -0.099          0.009        320 s
   ss_hot    20 MS/s   0.678       -0.095        -0.070          0.035        276 s
   ss_hot    5 MS/s    0.939       -0.036        -0.167          0.009        301 s
   ff_hot    20 MS/s   1.131       -0.099        -0.161          0.031        283 s
   ff_hot    5 MS/s    1.223       -0.095        -0.184          0.036        317 s
   ========  ========  ==========  ============  ==============  ===========  ========

   No fix is needed for the row. Its share of the 2 mV residue budget (Ingaro architecture, section
   Budgets) is three times the size of s, 0.30 mV at the hot corners, which the 0.3 mV line for
   signal-dependent charge takes. At ff_hot at 20 MS/s, the worst corner, the fit splits the 1.13 mV of
   ``error_mv`` as follows:

   ================================================  ==========  ===================================
   Budget line                                       Plan        Measured, ff_hot, 20 MS/s
   ================================================  ==========  ===================================
   Finite gain, settling and capacitor ratio         1.25 mV     0.79 mV (-0.161% of 0.49 V)
   Signal-dependent charge, now the DAC level        0.3 mV      0.30 mV (3 steps of 0.099 mV)
   Output nonlinearity and the rest                  0.3 mV      0.031 mV rms left by the fit
   Margin                                            0.15 mV
   Total                                             2.0 mV      1.13 mV (``error_mv``)
   ================================================  ==========  ===================================

Whole stage
-----------

Operating point at ss_cold
   At ss_cold the operating point of the whole stage does not converge: gmin and source stepping fail,
   with or without ``.nodeset`` hints on the phases, the bias and the comparator latches. Every whole-stage
   bench therefore powers up from 0 V in 20 ns with every node discharged (``uic``) and then warms up,
   which also shows the stage starting from rest. The warm-up is now 10 conversions, held by the row
   ``warm_up``.

Residue read after the next stage
   The first residue bench read the residue held on the next-stage replica after its switch opened. That
   switch's charge injection added a gain error of about 0.8%, so ``residue`` gave 2.84 mV at tt, while
   the amplifier output at the end of amplify was within 0.39 mV. The row figure is now the amplifier
   output 0.2 ns before ph2 falls, and the replica's figure is printed beside it.

Next-stage replica at ss_cold
   ``stage_ramp`` gave 1.39 LSB at ss_cold on the first cut. Its waveforms, rerun with the amplifier output
   saved, show that the amplifier was right within 0.11 LSB at every step, while the value held by the
   next-stage replica was off by up to 11.7 mV where the residue passed within 40 mV of zero. The replica
   tracked the output through a 2/0.13 and 4/0.13 um transmission gate that has 15 kohm at 0.6 V at
   ss_cold (2.4 kohm at tt), and sampled on that gate, so near mid-rail it neither settled nor injected a
   constant charge. The replica is now a bottom-plate sampled next-stage input whose top-plate switches
   work at a 0.35 V common mode.

Core bench stalled at ss_cold
   The core residue bench first made its clock in a B-source from the conversion count, so that the mode
   change could alter the period. At ss_cold the transient stopped at 49.7 ns with "timestep too small"
   at ``clk`` and ``vrefp``. The clock now comes from two pulse sources, one for each period, and the bench
   passes from one to the other 2 ns before a change of period, where both are low. Its operating point
   does not converge at ss_cold either, so the core benches power up from 0 V as the stage benches do.

Stimulus sources cost more than the circuit
   The control words of the core bench were B-sources that each called the conversion-count function.
   ngspice expands nested ``.func`` calls into one expression, so sixteen word sources took 16 ms a time
   step on their own, more than every transistor of the bench. The count and the age of its last step
   now sit on two nodes of their own and the word sources read those (0.3 ms a step). A B-source also
   fails to parse a ternary around a ``.func`` call in ngspice 45, so the level functions use arithmetic
   on comparisons.

Decoder cost half of the core bench
   The switch decoder is about 300 transistors of kit cells, more than the OTA, the switches and the
   bootstrapped switches together, and a 16-conversion run at tt took 114 s with it and 51 s with the
   words held. The core benches set the words from the forced stage code through the decoder's own output
   gates (and2_2 enabled by ph2 and by ph2 with the decoder's delay cell), so the words keep the decoder's
   timing and drive, and the decoder itself is run in the whole-stage benches.

Next-stage replica kicked by its own switches
   The first bottom-plate replica opened its top plates on the clock edge and its bottom plates at ph2
   falling. The bottom switches' gate feedthrough lifted the floating bottom plate by 0.25 V, and the top
   plates' junctions (transmission gates at 0.6 V, about 4% of the 0.2 pF) turned that into a 1% gain
   error of the held value (4.7 mV at 0.49 V at tt). The next stage's input common mode is now 0.35 V, so
   small NMOS switches hold the top plates, and the bottom transmission gates have equal widths. The held
   value was then within 1.75 mV of the amplifier output at 0.49 V at tt.

Replica bottom switches at mid-rail at ss_cold
   With 4/0.13 um bottom switches ``stage_ramp`` still gave 1.11 LSB at ss_cold, and the held value was
   4 to 8 mV off wherever the residue was within 0.1 V of zero, because the 0.13 um NMOS is below
   threshold at 0.6 V at -40 C and the plates did not follow the output within ph2. A core run at ss_cold
   with residues of +/-0.03 and +/-0.09 V put the held value 6.6 mV off. 8/0.3 um NMOS and 8/0.2 um PMOS
   bottom switches, the lengths where each conducts best at mid-rail, brought that to 0.42 mV.

Core bench stopped in power-up after the CMFB repair
   With the repaired OTA drawn, ``residue`` at tt in idle stopped with "timestep too small" at ``vrefp``
   9.9 ns into the 20 ns supply ramp, while the same deck ran in the other mode and at ss_cold. Short
   runs of that deck ran through power-up with the Gear rule, with ``trtol=1`` (which took more than 490 s
   of CPU for the whole run against 272 s, and was stopped) and with the supplies ramped over 30 ns. The
   core harness now ramps every supply over 30 ns, and 500 ns runs of the residue deck passed power-up at
   all four corners in both modes.

Warm-up at ss_cold after the CMFB repair
   ``residue`` on the repaired core gave ``warm_delta_mv`` of 0.090 mV at ss_cold at 20 MS/s, close to the
   0.1 mV of ``warm_up``, because the larger CMFB capacitors take longer to settle from power-up. The
   residue benches now warm up for 12 conversions.

Whole-stage benches stopped after the CMFB repair
   In the clean-clone runs after the repair, ``stage_ramp`` at tt stopped with "timestep too small",
   first 8.6 ns into the 20 ns supply ramp and, with the supplies ramped over 30 ns, 675 ns into the run
   at a sampling edge. The other corners, ``stage_sine`` and ``stage_power`` ran. Runs of that deck to
   1 us went through with a longest step of 1 ns (268 s of CPU), so ``stage_ramp`` now steps at most
   1 ns. The same deck with the Gear rule or a relative tolerance of 2e-3 was stopped before it reached
   1 us, so neither was judged.

Core layout
-----------

Clock on the common-mode control node
   The first drawn OTA ran its ``ctl`` track on Metal3 next to the ``ph1`` track for about 95 um, which
   put 7.9 fF of ``ph1`` (and 1.5 fF of ``ph2``) on a node of about 60 fF. Every phase edge kicked the
   common-mode loop, and ``residue`` on the extracted core gave 41.6 mV at 20 MS/s at tt, where the
   schematic gave 0.35 mV. A rerun with those capacitors deleted from the extracted netlist gave 0.72 mV,
   which located the cause. ``ctl`` now runs on the track farthest from the clocks, with ``vcm``, ``vref``
   and the sink bias between, and keeps 0.35 fF of ``ph1``. ``residue`` on the extracted core is then
   0.71 mV at 20 MS/s and 0.69 mV at 5 MS/s at tt.

End units of the array low by 19 aF
   In the first array each top plate's side fringe reached the next unit's bottom plate, and the extraction
   did not count a Metal5 vss strip in the gap as a shield, so the six inner units had 19.4 aF more than
   the two end units. Half contact coverage narrows the TopMetal1 plate to 3.9 um, which leaves room for
   vss TopMetal1 strips between the columns. The eight units now differ by 4.0 aF (``unit_caps``).

Top-plate load above the estimate
   The schematic carried 12 fF of wire load on each top-plate net. The drawn array alone has 19.8 fF to
   vss and 2.2 fF between ``top_p`` and ``top_n``, from its two 62 and 86 um buses, and the joined core
   48 fF a side, with 8 fF between the two top plates through the top-plate switches. The wire-load
   capacitors are gone from the schematics now that the benches simulate the extracted core.

Resistor without its blocking layer
   Magic writes ``rppd`` without the EXTBlock layer that the kit's DRC deck needs, and it drops the mask
   hint of a saved cell. The zero resistor is written to GDS once with the hint set and read back as a
   read-only cell, so the layer survives into the core's GDS.

Generated devices placed by their fixed box
   Devices came out 0.46 um off their intended place, because ``getcell`` places a generated cell by its
   fixed bounding box and not by its paint. The OTA's placement corrects for the offset of each device.

Old device cells drawn twice
   A device cell left on disk by an earlier build was read again and the generator drew over it, so the
   device came out doubled and offset. The shared placement procedure now deletes the old file first, and
   the Makefile draws the core in an empty folder.

Outputs shorted through mirrored stubs
   The first join of the parts mirrored the side trunks the wrong way, so the stubs of each side ran across
   the whole core to the other side's trunk and ``lvs`` reported ``outp`` and ``outn`` shorted. The mirror
   now keeps the listed coordinates for the left side.

Loop bench operating point collapsed again at ss_cold
   With the wire-load capacitors gone from the OTA schematic, the operating point of ``ota_loop`` at
   ss_cold idle 0 converged only through ngspice's transient fallback, and that now ended in a state with
   the output common mode 475 mV off, which voided every loop row at that corner in a clean-clone run. The
   bias, tail and cascode nodes are now hinted at their ss_cold levels, and the bench gave figures at all
   four corners (65.3 degrees of phase margin worst, ff_hot).

Phase bench stopped with the whole-stage tolerance
   ``phases`` with a relative tolerance of 3e-3 and KLU ran at tt, but in the next clean-clone run it
   stopped at ss_cold with a timestep too small 11 ns into power-up. It keeps the default tolerance with
   2 ns steps, which ran at every corner.

Sampled SFDR lower on the extracted core
   ``sfdr`` now samples onto the drawn core and gave 71.8 dBc at tt (69.1 dBc with the merged fingers,
   67.2 dBc at ss_cold), where the schematic with its wire loads gave 81 to 96 dBc over the corners. The same run with every extracted capacitor deleted from the
   core gave 82.4 dBc, and with the OTA unbiased 71.3 dBc, so the loss comes from the wiring capacitance of
   the drawn core (each bottom plate carries 33 to 35 fF, of which about 6 fF to the output lines of the
   switch block), not from the OTA. The row holds 62 dBc; which of the bottom-plate couplings costs the
   most was not broken down in this cut.

Sampled SFDR read on floating plates
   ``sfdr`` read the voltage across unit 0 0.4 to 0.5 ns after ph1 fell, when both plates float and the charge
   of the opening sampling device has split between the unit and its 33 to 35 fF of bottom-plate wiring.
   Amplify drives every bottom plate and transfers only the differential top-plate charge fixed when ph1e
   opens the top plates, so that reading held errors that the MDAC never uses. The row now reads the mean
   differential voltage across the four units of each side 0.1 ns after ph1e falls, when ph1e is within
   0.13 V of ground, both devices of each top-plate switch are off and ph1 is still within 4% of VDD at
   every corner (ph1e leads ph1 by 0.23 ns at ff_hot and 0.52 ns at ss_hot in these runs). Read
   later, the value drifts, because the top plates follow the still-tracking bottom plates and the top
   plates' own parasitic (about 0.3 of the motion, largely the OTA's input devices) takes its share. At
   ss_cold the same run gave 80.2 dBc 0.1 ns after ph1e and 73.9 dBc at the fall of ph1. The old reading
   is printed beside it as ``sfdr_floating_dbc``, which no row gates.

   The bench's figures at the four corners, before (the deck of 5737630) and after (the deck of cbba3e8,
   read with the post step of f62a618), each one ``signoff sim`` of ``sfdr`` on the extracted core, are
   given below with the CPU time of each run (user and system seconds). The floating reading repeats the
   old figure within 0.002 dB. The runs shared the machine with other simulations, and the CPU time of
   one deck moved by up to 20% from run to run, so the new deck, which adds only the writing of the
   plates, costs what the old one did within that spread.

   ========  =========  ==================  =========  ===========  ================  ==========  ==========
   Corner    sfdr_dbc   sfdr_floating_dbc   old        gate_peak_v  gate_drive_min_v  CPU before  CPU after
   ========  =========  ==================  =========  ===========  ================  ==========  ==========
   tt        90.3 dBc   70.7 dBc            70.7 dBc   2.748 V      1.797 V           707 s       542 s
   ss_cold   80.2 dBc   64.2 dBc            64.2 dBc   2.563 V      1.622 V           632 s       596 s
   ss_hot    95.5 dBc   76.6 dBc            76.6 dBc   2.577 V      1.636 V           638 s       644 s
   ff_hot    94.9 dBc   71.4 dBc            71.4 dBc   2.799 V      1.884 V           573 s       650 s
   ========  =========  ==================  =========  ===========  ================  ==========  ==========

   A looser relative tolerance was tried in scratch runs of the same deck. 1e-3 in place of 1e-4 took
   274 s at ss_cold but moved ``sfdr_dbc`` by 2.4 dB, more than a tenth of its 18 dB margin there. 3e-4
   took 465, 444 and 460 s at ss_cold, tt and ff_hot and moved ``gate_peak_v`` by at most 2.5 mV, but
   moved ``sfdr_dbc`` by 2.86 dB at tt, just over a tenth of its 28.3 dB margin, and the floating reading
   by 6.5 dB at ff_hot, so the bench keeps 1e-4. ss_hot was not run at 3e-4.

   ``sfdr_residue`` (``make sfdr-residue``, configuration ``sweeps/sampling.toml``) shows which reading the
   MDAC follows. It runs the extracted core in the core harness on the same sine, sampled at the same
   phases, with the stage code of each sample forced from the nominal thresholds, and reconstructs the
   input as (residue + D Vref)/4 from the amplifier output 0.2 ns before ph2 falls. It also reads the
   plates of the same run as ``sfdr`` does. The last two columns give the rms difference between what the
   reconstructed input holds beside its best-fit sine and what each reading of ``sfdr`` holds, the
   sfdr samples aligned to the same phases (``signoff sim`` of both benches on commit cbba3e8, extracted
   core, read with the post step of f62a618).

   ========  =========  ==================  ======================  ============  ====================
   Corner    sfdr_dbc   sfdr_floating_dbc   residue reconstruction  plates, same  difference, sampled
                                                                    run           / floating reading
   ========  =========  ==================  ======================  ============  ====================
   ss_cold   80.2 dBc   64.2 dBc            77.2 dBc                84.5 dBc      0.088 / 0.206 mV
   tt        90.3 dBc   70.7 dBc            90.6 dBc                93.2 dBc      0.029 / 0.119 mV
   ========  =========  ==================  ======================  ============  ====================

   The floating reading holds 0.199 mV rms beside its sine at ss_cold and 0.113 mV at tt, and its
   difference from the residue is as large, so none of its error reaches the residue. The plates of the
   same run agree with the residue within 0.060 and 0.015 mV. The residue's own largest spur at ss_cold
   is the third harmonic at -77.2 dBc, which the amplify phase adds.

Sampled SFDR fell after the OTA repair
   The clean-clone run of 78f73b2 gave 67.0 dBc for ``sampled_sfdr`` at ss_cold, and those of d73f57d and
   later 64.2 dBc. Between the two commits only the OTA changed, in its schematic (first-stage reset, CMFB
   capacitors, ``ctl`` load and CMFB switches) and in its drawing, and the wiring capacitance of every
   top and bottom plate in the extraction of 78f73b2 (a scratch build) agrees with the present one within
   0.01 fF. The present deck on the core of 78f73b2 at ss_cold (scratch run) gave 82.4 dBc for the
   sampled value and 67.0 dBc for the floating reading, the figure of that clean-clone run, against 80.2
   and 64.2 dBc on the present core. In both readings the two largest spurs are bins 1 and 3 of the 64,
   which no low harmonic of bin 31 reaches, and they come from a slow drift across the record. At the
   floating reading's instant the differential top-plate voltage drifts by 0.44 mV over the 64 samples
   on the present core and by 0.32 mV on the older one (0.077 and 0.054 mV 0.1 ns after ph1e). Every control word is low in ``sfdr``, so the OTA runs open loop with its inputs on
   the floating top plates, and after the eight conversions of warm-up it is still settling from its
   operating point. The larger CMFB capacitors settle more slowly at ss_cold, as the residue warm-up also
   showed, and the input devices couple that drift onto the top plates. With a straight line fitted to
   the drift and removed, the floating reading gives 70.3 dBc on the older core and 68.1 dBc on the
   present one. A scratch copy of the present core with the first-stage reset held off gave 63.2 dBc and
   a drift of 0.60 mV, so the reset's own switching is not the cause. The sampled value carries 0.068 mV of the drift, which sets
   its largest spur at ss_cold, so the row reads the sampler conservatively there.

Extracted fingers multiplied the device count
   Magic extracts every finger as a device of its own, 383 MOS instances in the core against 109 in the
   schematic, and a core residue run took 463 s at tt. The Makefile merges the fingers of each device
   (same model, gate, bulk, length and pair of nets) into one instance with the summed width and junction
   areas (``ingaro.merge_fingers``), which signoff takes as the core's extraction after matching it with
   the schematic. The same run took 239 s, and ``error_mv`` moved from 0.699 to 0.681 mV.

Pipeline model
--------------

Settling run wandered on its DC ties
   The model's OTA deck holds the floating top plates with the 1e12 H DC ties of ``ota_loop``. In the
   transient that sets the settling factor the plates then wandered by 0.5 to 3 mV, and a tighter
   tolerance (reltol 1e-5) stopped with "timestep too small". The transient takes 1e5 H ties, which are
   still open over its 50 ns, with reltol 1e-5, and the step is smooth to 0.01 mV.

Command bench without the compiled device models
   The run folder of a command bench holds no ``.spiceinit``, so every transistor deck of the model
   stopped with "incomplete or empty netlist". ``ingaro.model`` writes its own, with the compiled models
   found beside the libraries that the corner's header names.

Core warm-up shorter than ten conversions
   With six conversions of warm-up the core harness left the configuration words low for the whole run,
   and the model's one-hot check stopped the bench. The cause was not traced. The model's core runs keep
   the ten conversions of the residue benches.

Model bench over its share of the CI time
   The first ``model`` bench ran the extracted core at zero input in both modes at every corner, 4.7
   CPU-minutes a corner, of which the two core runs took 70%. With its planted fault at four corners and
   ``model_match`` the new benches came to about 48 CPU-minutes, over their 15% of the run. The offsets at
   5 MS/s, which only answer whether a change of ``idle`` needs a new trim run, are now taken once, by
   ``model_match`` at tt. The four-corner run before the change gave at most 0.031 mV of change in a
   configuration's offset less the mean between the modes (ff_hot), against 1.95 mV for a quarter LSB at
   the residue.

Model's OTA operating point collapsed at ss_cold
   The model's OTA deck had copied the loop bench's DC ties before the loop bench was mended for the
   larger CMFB capacitors. In a clean-clone run the ``model`` bench stopped at ss_cold with the common
   mode 476 mV off. The deck now leaves the CMFB tie unclamped and starts the operating point from the
   gmin or source steps with a 100 Gohm shunt, as ``ota_loop`` does. Rerun on that corner's deck it gave
   -18.7 mV of common mode and 82.9 dB, and at tt the same gain, input capacitance and noise as before
   to the fourth digit.

Settling figure of the model fragile at ss_cold
   The model's OTA deck repeats the fixture of ``ota_loop`` (supplies, bias, ties, hints and options),
   and the repetition let the operating-point repair reach only the loop bench at first. A trial that
   moved the shared lines into one included file gave the same gain, input capacitance and noise at all
   four corners, but the settling error at ss_cold went from 18 to 2431 ppm with only the order of the
   devices changed. The trial was not kept, and the figure stands open in ``signoff/pending``.

Simulator limits of the model
   Verilator failed on a ``longint`` cast inside an expression, which is now taken through a variable.
   Icarus takes no array arguments to functions and no ``case`` on strings, so the model runs in
   Verilator only, and Icarus runs the reset test of the logic alone.

Settling factor from a step of the OTA alone
   The model took its settling factor from a 300 ns step of the OTA schematic, read 23 ns after the
   step against its value at 300 ns. The figure followed the deck more than the circuit: -20 ppm at a
   cold crossed corner, 18 or 2431 ppm at ss_cold with the same devices in another order, and -100 ppm
   at tt (``signoff sim`` of ``model`` on commit 5737630), a factor above 1. The model now takes the
   factor from its own run of the extracted core. Eight conversions near the full residue follow the
   four at zero input, D = +3 at +0.4975 V and D = -3 at -0.4975 V (+/-0.49 V of residue), both in
   every configuration. Each residue, less the zero-input residue of its configuration, is fitted
   against the model's own residue at the same input and configuration with the OTA's AC gain and no
   settling loss. The fit also takes out the part of the residue before (the memory that the reset
   leaves) and a common offset. The fitted ratio, held at most 1, is the factor. The step run is gone.
   In ``signoff sim`` of ``model`` on commit 6c46597 the core's full residues fell short of the
   model's by 853 ppm at tt, 490 at ss_cold, 635 at ss_hot and 1401 at ff_hot (``settle_error_ppm``,
   unclamped the same), 0.24 to 0.69 mV at 0.49 V. The shortfall grows faster than the residue,
   so a factor taken at the full residue takes too much at half of it. Over the 64-step ramp at tt
   ``model_match`` then gave 0.315 mV on commit 6c46597, where the step run's factor gave 0.484 mV on
   commit 5737630.

Factor from the drawn core against a fault in the OTA schematic
   The planted cascode fault rebuilds only the OTA schematic, and the drawn core keeps its own OTA,
   so the fault leaves the core run as it is. It takes the OTA's AC gain to 35 to 38 dB, and the
   model's own residue at 0.49 V falls by 5.3 to 7.5% with it. A ratio of the core's residue to the
   model's then rises above 1 by about as much, and a factor that followed it would give the model
   the gain of the drawn core back and cancel the fault. The factor is therefore a loss only, held at most 1, so
   under the fault the model keeps the whole finite-gain error of the OTA run less the nominal loss
   (at most 0.14%). The unclamped ratio is printed as ``settle_unclamped_ppm``, which is negative
   wherever the clamp acts. A fault that only slows the OTA schematic, such as the Miller capacitor
   drawn at a fifth, no longer moves the model, because the settling now comes from the drawn core.
   Under the cascode fault (``signoff sim`` of ``model`` at each corner on a copy of commit 6c46597
   with the fault applied) the OTA run gave 35.0 to 38.3 dB, ``settle_unclamped_ppm`` -55671 (ff_hot)
   to -80914 (ss_cold), and ``dnl_lsb`` 1.000 at every corner, with the noise draw off as well: the
   gain error opens a gap of 3.5 to 4.8 codes at each threshold, so codes go missing. ``inl_lsb`` was
   2.74 to 3.53 LSB. With the step run's factor the fault had given 1.72 to 2.98 LSB of DNL, most of
   it through that factor, which the step of the faulted OTA put at 0.31 (ss_cold) to 0.45 (ff_hot)
   (``settle_error_ppm`` 690032 to 547535, copies of commit 5737630 with the fault applied).

Full residues that alternated in sign
   The first order of the full residues alternated their sign from one conversion to the next, so the
   residue before each was mostly of the other sign. At ss_cold the end of amplify keeps about 0.04%
   of the residue before, of the opposite sign, and a plain ratio of the residues took that memory for gain: a loss
   of 216 ppm at ss_cold against 508 ppm with the memory fitted out of the same run (``signoff sim``
   of ``model`` on commit cc3e3bc). The residues now run + + - - in configurations 0 to 3 and then
   the opposite, so the residue before each takes both signs about equally, and the fit takes the
   memory out (``memory_ppm``, -351 ppm at ss_cold and -47 to +2 ppm at the other corners on commit
   6c46597). The model has no memory term.

Trim with nothing to trim
   The model took its configuration offsets from the nominal core, whose four offsets differ by at
   most 0.095 mV at the residue, so every seed's corrections rounded to zero and no figure showed what
   the swap and the trim buy. The model now also runs its 20 noisy seeds with ``swap_en`` held low
   (``+mode=held``) and prints DNL, INL and SNDR for them and for the trimmed runs' words with their
   corrections taken out, which are exactly the words of the same runs with the trim off (a test
   compares them with a run of ``+mode=untrimmed``). The datasheet's Trim section gives the figures.
   ``make model-offsets`` runs the core's zero-input conversions under the kit's mismatch models for
   seeds 1 to 20 at tt. On commit 6c46597 it gave a common offset of -24.1 to +25.6 mV at the
   residue and at most 0.047 mV between a configuration's offset and the mean of the four (seed 14),
   in 2020 CPU-seconds, so the kit's mismatch gives the trim nothing to do either.

Trim logic
----------

Per-corner slack report of the flow
   The flow's final report stopped with STA-0562, because ``report_worst_slack`` of this OpenSTA has no
   ``-corner`` option. ``flow/corner_slack.tcl`` reads each corner's worst slack through
   ``sta::worst_slack_scene``.

Detailed routing took most of the flow
   The first run of the flow spent 996 CPU-seconds in detailed routing, which met about 1000 Metal2
   spacing and short violations in its first pass and cleared them in five. A trial at 50% utilization
   was no better. Synthesis for area (``ABC_AREA = 1``) cut the cell area from 33426 to 26435 um2 and the
   routing to 564 CPU-seconds.

Bench never reached the upper clamp
   The sine at fs/12 repeats every 12 conversions, a multiple of 4, so its peak always fell in the same
   configuration, and a logic with no upper clamp on ``out`` passed the bench. The sine now pauses one
   conversion between its four parts and runs with offsets other than the trimmed ones, so both ends of
   the word range are reached, and that logic fails.

Simulation time
---------------

CI over its time budget
   The plan allows 200 CPU-minutes and 45 minutes on 8 cores for the whole of ``.ci/run``. Three rounds
   of shorter runs did not reach it, and the fourth did:

   1. The residue rows moved to a core bench with the stage code forced, the warm-up was cut to what the
      bench shows settled, and each threshold sample became one transient: 702 to 450 CPU-minutes
      (59 minutes), on the schematic.
   2. With the core drawn, all six thresholds are searched in one eight-conversion transient (119 to
      33 CPU-minutes), the whole-stage benches run at a relative tolerance of 3e-3 with 2 ns steps and
      KLU (half the time), the warm-up is 10 conversions, and the extracted fingers are merged (half the
      time of a core run). The first clean-clone run with the drawn core took 341 CPU-minutes and
      45.7 minutes.
   3. The residue benches step at a hundredth of the period in idle as well: 274 CPU-minutes and
      35.4 minutes.
   4. Single ngspice runs of one bench at one corner, timed by their CPU time, showed three causes.
      The whole-stage benches ran ngspice on two threads, which took 1212 s of CPU for a ``stage_ramp``
      run at tt against 1038 s on one thread with the same steps; every bench now sets one thread.
      The configurations integrate with the Gear rule, and the trapezoidal rule took 26 to 31% less time
      for a residue run (error within 0.04 mV at every corner in both modes), 47% less for a whole-stage
      run at tt and 28% less at ss_hot, 43% less for ``sfdr`` at tt (0.04 dB) and 43% less for
      ``phases`` at tt but 6% at ss_cold (edges within 3 ps at both); ``ota_cm`` keeps Gear, because the trapezoidal rule moved its common-mode error by 3 mV
      at ff_hot. And ``sfdr`` stepped at most 0.1 ns, the default of its ``.tran``, and ``ota_cm`` 0.2 ns
      in idle as well: they now step at a hundredth and a 250th of the period. ``phases`` warms up for
      four conversions in idle, where the figures after four agreed with eight, and keeps eight at
      20 MS/s, where the switch power after four was 7% high. The residue warm-up stays at 10 conversions:
      at tt the zero-input residue fell from 1.40 mV in the fifth conversion after power-up to 0.30 mV in
      the fourteenth, and with six conversions of warm-up the two conversions of one configuration that
      ``warm_up`` compares would have differed by 0.5 mV, over its 0.1 mV. ``stage_power`` now measures
      in its control section, where the ``.meas`` that summed the other measures failed to parse and left
      ``power_mw`` empty in a trial at tt. The clean-clone run of
      commit 53d5a72 took 189 CPU-minutes and 24.5 minutes, within the plan, and that of 78f73b2, which
      sets the whole-stage options once in the harness and gave the same figures, 179 CPU-minutes and
      23.4 minutes.

CI over the budget of a machine of 2 cores
   The clean-clone run of ``.ci/run`` of commit 5d173f8 took 431 CPU-minutes, and CI on a machine of
   2 cores of the same speed needs at most 200. The CPU time of every process of a clean-clone run of
   e32c8c7 was read every 3 s from the process table while other runs shared the 8 cores, which gives
   each bench's own cost (seconds of CPU, all runs of the bench). The run took 420 CPU-minutes in all.

   ==========================  ======  ==========================================================
   Bench                       Runs    CPU time (s)
   ==========================  ======  ==========================================================
   ``stage_ramp``              4       3832
   ``subadc_mc``               60      3393, 1962 of them for the 30 samples at 20 MS/s
   ``core_residue``            8       2836
   ``sfdr``                    4       2688, one run stopped at 30 minutes (below)
   ``phases``                  8       2032
   ``residue``                 8       2020
   ``ota_cm``                  8       1808
   ``comparator_skew``         8       1011
   ``stage_sine``              1       937
   ``stage_power``             2       774
   ``cascode_bias`` (fault)    4       727
   ``mode_change``             1       717
   ``model``                   4       710
   ``logic_flow``              1       about 520
   ``bias_startup``            4       561
   ``model_match``             1       557
   ``overrange``               1       210
   ``comparator_gain``         8       120
   ``ota_offset``              60      93
   ``miller_fifth`` (fault)    8       55
   ``ota_loop``                8       54
   ==========================  ======  ==========================================================

   Under that load one run of a bench took up to 20% more CPU time than the same run with fewer runs
   beside it, so the changes below are judged by runs made side by side and by the time points that
   ngspice accepted, and every figure by its move against a tenth of its row's margin (the distance
   from the worst figure over the corners to the limit). The figures are from scratch runs of
   ``signoff sim``, one bench at one corner, on the extracted core unless the bench runs schematics,
   and each figure before a change is that of the profiled run at the same corner, except those of
   ``core_residue``, which are from the clean-clone run of d659cd0 (the same as 5d173f8).

   - ``core_residue`` ran the 28 conversions of ``residue``. Its row needs the whole output range,
     both signs and every configuration, so it now runs the codes -3, -1, +1 and +3 in the four
     configurations, with the signs and steps of ``residue`` (16 conversions, 33 periods of simulated
     time against 45). Its worst figures over the corners moved from 1.14 to 1.148 mV
     (``core_residue_error``, ff_hot at 5 MS/s), from 0.0261 to 0.0250 (``core_reset_fraction``,
     ss_cold at 20 MS/s) and from 21.0 to 20.7 mV (``core_output_cm``, ff_hot at 5 MS/s), and the
     typical ones from 0.614 to 0.606 mV, 0.0086 to 0.0086 and 4.87 to 4.84 mV. The eight runs took
     2126 s of CPU under a load of 15 runs on the 8 cores, and a run of the earlier deck takes about
     1.4 times as long as the new one by its simulated time and time points.
   - The residue benches step at most 1 ns at 20 MS/s, where they stepped 0.5 ns. In ``residue`` this
     took 210 s of CPU at tt against 246 s for the same deck with 0.5 ns run beside it, with 21% fewer
     time points, and moved the figures as the table below gives. A 4 ns step at 5 MS/s moved the idle
     error by at most 0.007 mV, but it stopped the core bench at ss_cold (below), so idle keeps 2 ns.
   - ``bias_startup`` stepped at most its print step, 50 ps over the 5 us after the 10 ns ramp and
     2 ns over the 105 us of the slow ramp, 150000 time points in all. The longest step is now half the
     ramp and at most 20 ns. A corner took 8 to 9 s of CPU against 131 to 148 s, and ``start_us`` moved
     from 0.0975, 0.1161, 0.1511 and 0.0888 us to 0.0937, 0.1121, 0.1472 and 0.0891 us at tt,
     ss_cold, ss_hot and ff_hot, against a tenth of its margin of 0.185 us.
   - ``stage_power`` averages 8 conversions, two turns of the swap, where it averaged 16. At tt it
     gave 1.4998 mW at 20 MS/s against 1.4989 mW in 260 s of CPU against 354 s, and 0.52187 mW at
     5 MS/s as before in 284 s against 420 s.
   - ``overrange`` steps at most 1 ns too, where it stepped 0.5 ns: 1.058 mV at tt against 1.039 mV
     (a tenth of the margin of ``overrange_recovery`` is 0.096 mV), 194 s of CPU against 210 s, with
     21% fewer time points.
   - ``mode_change`` warms up for the 12 idle conversions of the residue bench, where it took 16, and
     steps at most 1 ns, where it stepped 0.5 ns in both modes: 0.536 mV at tt against 0.526 mV (a
     tenth of the margin of ``mode_recovery`` is 0.147 mV), 0.525 mV in idle against 0.524 mV, in
     532 s of CPU against 717 s.
   - ``ota_cm`` (schematic) stepped at most a 250th of the period, and now a hundredth, 0.5 ns at
     20 MS/s and 2 ns at 5 MS/s. Its eight runs took 1372 s of CPU against 1808 s, and its figures
     moved as the second table below gives.

   ``residue`` at 20 MS/s before and after the change of step, each figure with a tenth of its row's
   margin:

   ========  ==================  ==================  ==================  ==================
   Corner    ``error_mv``        ``warm_delta_mv``   ``reset_fraction``  ``output_cm_mv``
   ========  ==================  ==================  ==================  ==================
   tt        0.655 to 0.651      0.0083 to 0.0064    0.0070 to 0.0069    3.91 to 3.96
   ss_cold   0.571 to 0.599      0.0053 to 0.0042    0.0235 to 0.0241    13.78 to 13.83
   ss_hot    0.678 to 0.639      0.0530 to 0.0495    0.0026 to 0.0021    6.32 to 6.31
   ff_hot    1.131 to 1.081      0.0004 to 0.0015    0.0089 to 0.0094    15.78 to 15.75
   Tenth     0.087               0.0047              0.0027              0.45
   ========  ==================  ==================  ==================  ==================

   ``ota_cm`` before and after, 20 MS/s and 5 MS/s, against a tenth of the margins of ``ota_cm_error``
   (0.32 mV) and ``ota_cm_recovery`` (0.92 mV):

   ========  ==============================  ==============================
   Corner    ``cm_error_mv``                 ``cm_recovery_mv``
   ========  ==============================  ==============================
   tt        14.44 to 14.29, 10.08 to 10.07  73.60 to 73.60, 72.55 to 72.54
   ss_cold   21.82 to 21.86, 18.80 to 18.73  54.86 to 54.86, 54.54 to 54.44
   ss_hot    13.41 to 13.39, 10.73 to 10.74  51.28 to 51.29, 51.24 to 51.25
   ff_hot    0.57 to 0.61, 8.30 to 8.31      90.79 to 91.02, 87.42 to 87.41
   ========  ==============================  ==============================

   Three trials were not kept. ``phases`` with four conversions of warm-up at 20 MS/s, where it takes
   eight, took 190 s of CPU against 255 s at tt and kept its edges within 6 ps, but the gate drive at
   ph2 fell from -0.077 to -0.136 V at tt and from -0.150 to -0.217 V at ss_cold, more than the
   0.047 V that is a tenth of the margin of ``boot_turn_off``. ``stage_ramp`` at a relative tolerance of 1e-2 had taken
   960 s of CPU at tt and at ss_cold when it was stopped before its end, more than the whole run at
   3e-3 took in the profiled run (936 s), so most of its time points are set by the switching edges and
   not by the tolerance. ``subadc_mc`` with the trapezoidal rule and KLU had taken over 120 s for one
   sample when it was stopped, against 59 s with Gear and Sparse. A sample spends 50 of its 59 s in
   the evaluation of the devices, over 11849 Newton iterations at 3360 time points, 949 of them
   rejected.

   With these changes the estimate for the whole of ``.ci/run``, from the profiled run and the runs
   above, is 390 to 400 CPU-minutes against about 440 for the profiled run, faults included. The
   benches that no change here reached (``stage_ramp``, ``stage_sine``, ``subadc_mc``, ``phases``,
   ``comparator_skew``, ``sfdr`` and the model's benches) take about 300 of them, so the run is still
   over the 200 CPU-minutes of a machine of 2 cores, and ``ci_time`` stays open.

   The clean-clone run of b9d82af, with these cuts, the sampled-value reading of ``sfdr`` and the
   model's new settling run, took 414.9 CPU-minutes on 5 of the 8 cores while the crossed corners ran
   on the other three. Benches that no change reached took 5 to 10% more CPU time per run than in the
   profiled run (``stage_ramp`` at tt 1014 s against 936 s), so the load took back most of what the
   cuts saved, and the first of the three attempts at 200 CPU-minutes ends at 415.

Truncation tolerance held at 1 by the stage logic
   ngspice lowers the truncation tolerance ``trtol`` from 7 to 1 in every deck that holds an XSPICE
   device ("Reducing trtol to 1 for xspice 'A' devices" in each log), and every whole-stage bench and
   ``phases`` hold the stage logic in d_cosim with its bridges. ``set xtrtol=7`` in the run's
   ``.spiceinit`` (``[spice] init`` of the configuration) keeps 7. A scratch run of the first 16
   conversions of ``stage_ramp`` at tt took 141 CPU-seconds with it against 259 s without, with 887
   time points in the saved window against 1897. Scratch runs of the whole benches with it on a copy of
   commit dab2bab (``signoff sim`` at each corner, extracted core) took 46% less CPU time, but moved
   their figures too far. ``stage_ramp`` took 550 to 600 s against 993 to 1122 s, and its error went from
   0.268, 0.250, 0.229 and 0.270 LSB to 0.335, 0.375, 0.209 and 0.172 LSB at tt, ss_cold, ss_hot and
   ff_hot, against a tenth of the margin of 0.073 LSB. ``stage_sine`` at tt went from 0.349 to
   0.784 LSB. ``phases`` took 255 to 273 s for both modes against 460 to 540 s, and its shortest
   non-overlap moved by 4 ps at ff_hot but by 93 ps at ss_cold, and the gate drive at ph2 by up to
   0.099 V (ss_cold at 5 MS/s), against a tenth of the margin of 0.047 V. ``stage_power`` moved by
   0.4% at tt. The whole-stage figures carry integration error at the default truncation tolerance,
   so it is not taken. A tolerance between the two, with each bench's figures checked at every
   corner, is left for the next round.

Core bench stopped in idle with a 4 ns step
   With a longest step of 4 ns at 5 MS/s, ``core_residue`` at ss_cold (scratch run, extracted core) stopped with a time step too small
   at ``clk`` 5.41 us into the run, just after a clock edge, while ``residue`` with the same step ran at
   every corner. The residue benches keep 2 ns at 5 MS/s, which ran at every corner in both
   configurations.

Full-scale input step left on the output after ph1
   In a scratch run on the extracted core, a first shorter pattern of ``core_residue`` put +0.4975 and -0.4975 V at the input in turn (codes +3
   and -3 at +/-0.49 V of residue). At ss_cold at 20 MS/s the differential output 0.2 ns before ph2
   rose was then 27 to 29 mV, 5.5 to 6.0% of the residue before it, and ``core_reset_fraction`` read
   0.0597 against its 0.05. The output at that instant follows the step of the input, not the residue
   before: after a conversion at the same input it was 0.43 mV with 0.49 V of residue before, after a
   0.625 V step 21 mV and after a 0.245 V step 10 mV. The residue error of the same run was 0.68 mV. The
   row is held with the input steps of ``residue`` (at most 0.25 V from one conversion to the next),
   and no row holds the output at the end of ph1 after a full-scale input step, which a sine near
   Nyquist makes.

Sub-ADC samples at the default charge tolerance
   ``subadc_mc`` holds the charge tolerance at 1e-15 at 20 MS/s, ten times below the default. A scratch
   run of its 30 samples at tt at the default took 1168 CPU-seconds, about 40 s a sample against 66 s
   with the tighter tolerance (three samples of each, side by side), and moved each threshold estimate
   by under 0.05 mV, but sample 22 stopped with a time step too small at ``xphases.clkb`` 2.6 ns into
   the run, at the first clock edge, as the tighter tolerance was set to prevent. Two ways round it
   failed in scratch runs. The tolerance set again at a stop 10 ns into the run does not reach the
   resumed transient, which took the same 2411 time points in sample 1 as the tight run. With the first
   clock edge at 10 ns in place of 2 ns, samples 13 and 22 stopped at that edge in the same node. The
   bench keeps the tighter tolerance.

Sampled SFDR stopped at 30 minutes on a loaded machine
   In a clean-clone run of e32c8c7 made while other simulations shared the eight cores (a load of 12 to
   15), ``sfdr`` at ss_cold had not finished after the 30 minutes that a bench gets by default,
   and the row ``sampled_sfdr`` had no figure there. A run of the bench takes about 600 CPU-seconds, so
   the run stood more than half the time. The bench now gets 60 minutes, as the other long benches do.

Gear at a relaxed tolerance inflated the ramp error
   With the Gear rule at a relative tolerance of 3e-3, ``stage_ramp`` gave 0.397 LSB at ss_hot, the
   worst ``function`` figure of the earlier runs; at 1e-3 it gave 0.335 LSB. The trapezoidal rule gave
   0.269 and 0.258 LSB at the same two tolerances, so most of the difference came from the integration,
   not from the stage. The row now reads the trapezoidal run.

Model bench longer with the full residues
   The eight full-residue conversions took the model's core run from 96 to 104 CPU-seconds a corner
   to 142 to 147, though it now steps at a fiftieth of the period, and the runs with the swap held
   added 20 model runs (about 6 s with their reading). Three changes paid for most of it. The OTA
   step run went with the settling factor that it gave (9 to 13 s a corner). The threshold search of
   the model runs with the trapezoidal rule at the default charge tolerance and 5 ns steps at 20 MS/s,
   where the Gear rule with the tenfold tighter charge tolerance of the mismatch bench took three
   times as long (64 against 25 s at tt). Its thresholds came out within 0.5 mV of nominal at every
   corner, and at ss_cold those at +/-62.5 mV moved by 1 mV against the Gear run. The model's core
   runs step at most a fiftieth of the period, where a hundredth took 20% more time and gave a
   ``residue_diff_mv`` 0.022 mV higher at tt (0.326 against 0.304 mV, scratch runs of commit
   7df8900). Each run below shared the machine with one other simulation of this work and with
   other runs.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Commit 5737630 (CPU-seconds)
        - Commit 6c46597 (CPU-seconds)
      * - ``model`` at tt, ss_cold, ss_hot, ff_hot
        - 203, 217, 196, 191 (806)
        - 206, 215, 205, 203 (829)
      * - ``model`` under the cascode fault, same corners
        - 201, 215, 206, 208 (831)
        - 221, 210, 208, 207 (846)
      * - ``model_match`` at tt
        - 661
        - 653

   The model bench is 3% longer over the four corners, 2% under the fault, and ``model_match`` 1%
   shorter. Side by side,
   ``model_match`` with the longest step at a hundredth and at a fiftieth of the period took 727 and
   577 CPU-seconds (the scratch runs of commit 7df8900 above), so the machine's load moves these
   figures by more than the change of a bench does.


Datasheet
---------

Drawing step failed on the sign-off run's own figures
   In the clean-clone run of commit 55ed03c both configurations ended in SIGNOFF PASS, but the step of
   ``.ci/run`` that draws the datasheet's tables failed, so the run exited with 1. The step refused every
   row of the extracted core, because it checked the source of each row against the netlist column of
   ``spec/values.csv``, and that column reads schematic for every bench of a models configuration, the
   extracted core's included. The same file also writes the place of a mismatch row as "tt, 3sigma of 30
   samples", which the step read as a corner named "tt,". The source of each bench is now named in
   ``ingaro/curves.py`` alone, the place is split at its comma, and the tests hold both forms.
