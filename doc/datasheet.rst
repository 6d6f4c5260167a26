Ingaro first pipeline stage
===========================

.. |run| replace:: clean-clone sign-off run of commit 2ce5c33

Ingaro is the first stage of a 9-bit pipelined ADC for the receive path of an industrial single-pair
Ethernet PHY, on IHP SG13G2 at 1.2 V. It converts a differential input of 1.0 Vpp into a stage code from
0 to 6 and a residue four times the remaining input, at 20 MS/s, or at 5 MS/s with a quarter of the bias
current while ``idle`` is high. You build the converter by placing seven bits of back-end stages behind
the residue and the stage logic beside the stage.

The stage has no front-end sample-and-hold. Two bootstrapped sg13_hv switches sample the input onto a
merged-capacitor 2.5-bit MDAC of four 100 fF units a side, and six comparators decide the stage code at
the same instant. In amplify one unit closes the loop around a two-stage OTA and the other three take
the DAC levels of the code. The feedback unit is swapped among the four at every conversion by a
permutation of the switch control words, so each of the four configurations leaves its own residue
offset. The stage logic accumulates the back end's codes in each configuration and subtracts that
configuration's mean less the mean of all four, in an 11-bit output word in quarter LSB.

.. code-block:: text

               clk                              vrefp vrefn vcm         lrefp lrefn
                |                                      |                     |
           +----v-----+  ph1 ph1e ph2 strobe  +--------v-----------+         |
           | phase_gen|---------------------->| mdac_core          |         |
           +----------+                       |  cap_array 4+4     |         |
    inp,inn --+--> bootstrap_switch x2 ------>|  mdac_switches, ota|--> outp,outn (residue)
              |                               +--------^-----------+
              |                                        | switch words
              +--> subadc: ref_ladder + 6 comparators -+--> switch_decoder <-- cfg[3:0]
                          | t[5:0]                                               ^
                          v                                                      |
                     ingaro_logic (clocked on ph1): swap sequencer, encoder,     |
                     trim <-- b[6:0] (back end), trim_en, swap_en --> code[2:0], out[10:0]
    bias_gen (idle) --> OTA and comparator bias

The MDAC core (OTA, capacitor array and switches) is drawn and extracted. The bootstrapped switches,
sub-ADC, phase generator, bias generator and decoder are schematics of the kit's devices, and the stage
logic is synthesisable SystemVerilog that the kit's standard cells implement.

Every figure below comes from the |run| on 5 of the 8 cores of an AMD EPYC processor at 2.45 GHz, unless its
line names another run.
The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, resistors and capacitors at wcs), ss_hot
(1.08 V, 105 C, wcs) and ff_hot (1.32 V, 105 C, bcs). Each figure says whether it comes from the model,
the schematic or the extracted core.

Pins
----

The analog stage (``ingaro_stage``):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Driven by or loads
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V (1.08 to 1.32 V), 0 V
     - your supply; the power is given under Power
   * - ``clk``
     - in
     - 0 to ``vdd``, 50% duty
     - your clock through 50 ohm with 100 ps edges, into the phase generator's input inverter
   * - ``idle``
     - in
     - 0 or ``vdd``
     - high for 5 MS/s at quarter bias, into the bias generator and the preamp load switch of each
       comparator
   * - ``inp``, ``inn``
     - in
     - 0.6 V common mode, 1.0 Vpp differential full scale
     - your source, 50 ohm a side in every bench; each side loads four 100 fF units through 44/0.6 um
       sg13_hv switches and six comparator inputs
   * - ``vrefp``, ``vrefn``
     - in
     - 0.85 V, 0.35 V
     - DAC references through 10 ohm; they carry only the switched charge of the DAC
   * - ``lrefp``, ``lrefn``
     - in
     - 0.85 V, 0.35 V
     - ladder references through 10 ohm; the 16-segment rppd ladder draws its static current here
   * - ``vcm``
     - in
     - 0.6 V
     - common mode of the input, residue and ladder through 10 ohm
   * - ``t0`` ... ``t5``
     - out
     - CMOS
     - comparator decisions, latched after the strobe at the end of ``ph1`` and held until the next
       strobe; ``ingaro_logic`` captures them on the next rising edge of ``ph1``
   * - ``cfg0`` ... ``cfg3``
     - in
     - CMOS, one-hot
     - from ``ingaro_logic``, through one sg13g2_buf_1 each in every bench, into the decoder; unit k is
       the feedback capacitor
   * - ``ph1``, ``ph2``
     - out
     - CMOS
     - track and amplify phases; ``ph1`` clocks ``ingaro_logic``, and ``ph2`` falling opens the next
       stage's bottom plates
   * - ``outp``, ``outn``
     - out
     - 0.6 V common mode, +/-0.5 V differential
     - the residue, into the next-stage load below

The next-stage load that every figure assumes is bottom-plate sampled: 0.2 pF of cap_cmim a side
behind 8/0.3 um NMOS and 8/0.2 um PMOS switches, with its top plates tied to a 0.35 V common mode
through 0.3/0.13 um NMOS devices that open on the clock edge that ends ``ph2``, and its bottom plates
opening at ``ph2`` falling. The residue rows hold with this load. A heavier next stage was not
simulated, so give yours no more input capacitance than this.

The stage logic (``ingaro_logic``), whose every register changes on the rising edge of ``ph1`` and has
a reset value:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - ``ph1`` of the stage
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``swap_en``
     - in
     - rotates the configuration once a conversion; low holds configuration 0
   * - ``trim_en``
     - in
     - takes trim runs while high, with ``swap_en`` high
   * - ``t[5:0]``
     - in
     - comparator decisions from the stage
   * - ``b[6:0]``
     - in
     - the back end's code of the residue, L = 5 edges after the stage code is captured
   * - ``cfg[3:0]``
     - out
     - one-hot configuration to the stage
   * - ``code[2:0]``
     - out
     - stage code D1, the number of comparators tripped
   * - ``out[10:0]``
     - out
     - output word in quarter LSB, 4 (64 D1 + b) - c_k, held within 0 to 2047

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Condition
   * - Supply
     - 1.08 to 1.32 V, ramped from 0 V in 30 ns in the benches
   * - Temperature
     - -40 to 105 C
   * - Clock
     - 20 MHz (50 ns) or 5 MHz (200 ns) with ``idle`` high, 50% duty, 100 ps edges, through 50 ohm
   * - References
     - 0.85 and 0.35 V on ``vrefp``/``vrefn`` and on ``lrefp``/``lrefn``, so Vref = 0.5 V
       differential, each through 10 ohm
   * - Common mode
     - 0.6 V on ``vcm`` through 10 ohm, and the input's common mode
   * - Input range
     - -0.5 to +0.5 V differential (1.0 Vpp); 9-bit LSB 1.953 mV at the input, 7.8 mV at the residue
   * - Overrange
     - 1.1 times full scale: the boosted gate then peaks at 2.80 V at ff_hot (row ``boost_peak``,
       extracted core, 3.0 V allowed, 3.3 V rating), and after four conversions held there the residue is back within
       0.85 mV from the second conversion (row ``overrange_recovery``, tt)

The comparator thresholds are +/-62.5, +/-187.5 and +/-312.5 mV differential, taken from the ladder.
The residue is 4 Vin - D Vref with D = D1 - 3, within +/-0.5 V. A threshold error of up to 62.5 mV at
the input keeps the residue within +/-Vref, so the back end corrects it.

Electrical characteristics
--------------------------

The tables are written by ``python3 -m ingaro.curves`` from the ``spec/values.csv`` of the |run|. The
worst figure is the one nearest the limit over the four corners and both modes, and the typical figure
is the worse of the two modes at tt. Rows taken from 30 mismatch samples give 3 sigma about the mean.
A stretch row is printed and gates nothing. The model's rows are the worst of 20 seeds of
unit-capacitor mismatch with a noise draw. DNL is taken from the 9-bit code and INL and SNDR from the
11-bit word. The From column names the netlist that each bench simulates. The run's own table writes
"schematic" for every row of the stage's configuration, the extracted core's included. In the run,
every bench that the column calls extracted core simulated the extracted ``mdac_core`` with its 790
wiring capacitors.

.. include:: datasheet_tables.rst

Figures of the same run that no row holds:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - From
   * - Residue held by the next stage, error against the amplifier's
     - within 2.4 mV at every corner (``next_stage_error_mv`` of ``residue``)
     - extracted core
   * - OTA DC gain in the model
     - 75.4 dB (ss_hot) to 82.1 dB (ss_cold)
     - OTA schematic (``model``)
   * - Spread of the four configuration offsets
     - at most 0.039 mV at the residue (ss_hot), so every seed trims to corrections of zero
     - extracted core (``model``)
   * - Worst DNL with the noise draw off
     - 0.164 LSB (``dnl_quiet_lsb``, ff_hot and ss_hot), most of it from the core's gain loss that the settling factor carries
     - model
   * - Noise at the residue, an estimate
     - 1.05 to 1.36 mV rms, of which kT/C 0.57 mV rms at tt
     - ``.noise`` of the OTA schematic and kT/C (``model``)

The curves below are drawn by the same command from the same run, and each names it. The residue error
stays under 1.3 mV at every corner in both modes.

.. image:: residue_corners.png
   :alt: Residue error at each corner in both modes

The largest residue of the residue bench (0.49 V at 20 MS/s) overshoots by 40 mV at ff_hot and rings
about its final value, and barely overshoots at ss_cold. It stays within 2 mV of the value read 0.2 ns
before ``ph2`` falls from 10.7 ns after ``ph2`` rises at ss_cold and from 10.5 ns at ff_hot, of an
amplify phase of 23.3 and 24.1 ns.

.. image:: residue_waveform.png
   :alt: Residue of one conversion at ss_cold and ff_hot

The model's DNL and INL after trim are drawn for the seed and corner of the worst figure, and its
spectrum for those of the lowest SNDR. The spectrum has no tone at fs/4 or fs/2, where the offsets of
the four configurations would fall.

.. image:: model_linearity.png
   :alt: DNL and INL of the model, worst seed

.. image:: model_spectrum.png
   :alt: Spectrum of the model's output word near Nyquist

Power
~~~~~

The stage draws 1.64 mW at 20 MS/s and 0.56 mW at 5 MS/s at tt (rows ``power`` and ``power_idle``,
extracted core), the mean over 8 conversions at mid-scale after the warm-up, from the supply and every
reference source.

.. list-table::
   :header-rows: 1

   * - Source
     - 20 MS/s (mW)
     - 5 MS/s (mW)
   * - ``vdd``
     - 1.590
     - 0.519
   * - ``lrefp``, ``lrefn`` (ladder)
     - 0.045
     - 0.045
   * - ``vcm``
     - 0.003
     - 0.001
   * - ``vrefp``, ``vrefn`` (DAC)
     - under 0.001
     - under 0.001
   * - Total
     - 1.638
     - 0.565

The ladder draws the same in both modes, so it takes 8% of the idle power. The stage logic runs in
co-simulation, so its own power is not included, but the kit buffers that drive ``cfg`` are.

.. image:: power.png
   :alt: Stage power by source in both modes at tt

Modes
-----

The stage converts at 20 MS/s with ``idle`` low. For link idle you raise ``idle`` and lower the clock
to 5 MHz. ``idle`` changes only the bias, so you must change the clock yourself. Change both at the
start of a conversion, as the mode-change bench does, where the clock's period changes within the 2 ns
before ``idle`` moves.

After power-up the bias generator's outputs are within 5% of their final values 0.15 us after the
supply reaches 90% (row ``bias_startup``, schematic, worst at ss_hot, the worse of a 10 ns and a 100 us
ramp). Discard the first 12 conversions after power-up (0.6 us at 20 MS/s, 2.4 us at 5 MS/s). The
residue benches warm up for 12 conversions from a 30 ns supply ramp, after which two zero-input
conversions of one configuration differ by at most 0.018 mV (row ``warm_up``, extracted core, every
corner and both modes).

After a change of ``idle``, discard 20 conversions. From the 21st conversion after a change from 5 to
20 MS/s and again after the change back, the residue error is within 0.54 mV (row ``mode_recovery``,
extracted core, tt only). The error of the first 20 conversions was not measured.

Trim
----

The trim removes each configuration's offset, which would otherwise fall as tones at fs/4 and fs/2.
Hold ``swap_en`` high so the configuration rotates, apply the calibration input and raise ``trim_en``.
A trim run begins at the next conversion of configuration 0 and takes 16384 conversions, 4096 in each
configuration (819 us at 20 MS/s). At its end the corrections become

    c_k = round((4 acc_k - (acc_0 + acc_1 + acc_2 + acc_3)) / 4096)

in quarter LSB, the mean of configuration k less the mean of all four. Runs follow one another while
both inputs stay high. A run cut short by either input, or by a break in the rotation, changes nothing,
and the corrections are zero
after reset and held while ``trim_en`` is low. Hold ``trim_en`` low in normal reception. If you hold
``swap_en`` low instead, configuration 0 stays in place, its offset is a constant that causes no tone,
and no trim run is taken.

Use a calibration input whose folded harmonics avoid fs/4 and fs/2, such as a -1 dBFS sine of an odd
number of cycles in 16384 conversions. The model uses 1001 cycles.

Your back end must deliver the code ``b`` of a conversion on the L-th rising edge of ``ph1`` after the
edge that captures its stage code, with L = 5, and hold it until the next edge, which registers
``out``. The logic registers the configuration of a conversion on the capture edge and delays it by L
with the code, so each ``b`` meets its own configuration. ``L`` is a parameter of ``ingaro_logic``, but
the logic bench and the model run it with L = 5 only, so verify another latency before you use it.

The output word keeps two fractional bits, so a correction under half an LSB is still applied. The
9-bit code is (out + 2) >> 2. A change of ``idle`` needs no new trim run: a configuration's offset less
the mean of the four moves by 0.009 mV at the residue between 20 and 5 MS/s at tt
(``idle_trim_shift_mv`` of ``model_match``, extracted core), far under the 1.95 mV of a quarter LSB
there.

In this design the swap buys linearity and the trim buys nothing that the model shows. With
``swap_en`` held low, unit 0 stays in feedback and units 1 to 3 keep their DAC roles, so their mismatch
stands as a step of the transfer at each threshold that they follow. The rotation spreads every unit
over all four roles. The model gives these figures over its 20 seeds of unit mismatch with the noise
draw on (``model`` at each corner in the |run|, model with the block parameters of the extracted core
and the OTA schematic):

.. list-table::
   :header-rows: 1

   * - Logic
     - DNL at tt (LSB)
     - Worst DNL (LSB)
     - INL at tt (LSB)
     - Worst INL (LSB)
     - SNDR at tt (dB)
     - Lowest SNDR (dB)
   * - Swap held
     - 0.268
     - 0.328 (ss_hot)
     - 0.245
     - 0.303 (ff_hot)
     - 53.60
     - 53.18 (ff_hot)
   * - Swap, no trim
     - 0.254
     - 0.268 (ss_hot)
     - 0.168
     - 0.223 (ff_hot)
     - 53.66
     - 53.24 (ff_hot)
   * - Swap and trim
     - 0.254
     - 0.268 (ss_hot)
     - 0.168
     - 0.223 (ff_hot)
     - 53.66
     - 53.24 (ff_hot)

The swap takes 0.08 to 0.09 LSB off the worst INL at each corner and up to 0.06 LSB off the worst DNL,
where the noise draw sets most of the DNL. The SNDR moves by at most 0.10 dB, because the estimated
noise sets it. The trim changes no word, because the four offsets of the extracted core differ by at
most 0.039 mV at the residue (ss_hot), under the 0.98 mV at which a correction of a quarter LSB begins,
so every correction is zero. Device mismatch gives the trim no more to do. Under the kit's mismatch
models for seeds 1 to 20 at tt (``make model-offsets`` on commit 6c46597, extracted core at 20 MS/s),
the common offset of the four configurations ranged from -24.1 to +25.6 mV at the residue, while each
configuration stayed within 0.047 mV of the mean of the four. In amplify every bottom plate is driven,
and the configurations differ only in which unit closes the loop, so an offset of the OTA or of the
switches moves all four together. The kit draws its own mismatch for each seed number, so seed n of
that run is not the model's unit draw of seed n.

Known limits
------------

Tones at fs/4 and fs/2
   A tone within fs/16384 of fs/4 or fs/2 is coherent with the swap, so its mean in each configuration
   is taken for an offset and trimmed away. In ``make model-tone`` on a clean clone of commit d659cd0
   (model, nominal stage with configuration offsets of 0.75, -0.5, 0.25 and -1.0 LSB), a trim run on the calibration
   sine gave corrections of 3, -2, 2 and -4 quarter LSB and an SNDR of 54.24 dB, and a trim run on a
   tone at fs/4 gave -101, 11, 107 and -17 quarter LSB and 18.71 dB. Never trim on such a tone.

Noise
   ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is an
   estimate from ``.noise`` of the OTA in amplify (1 kHz to 10 GHz) and kT/C of the sampling, drawn as
   Gaussian noise in the model. It is 1.05 mV rms (ss_cold) to 1.36 mV rms (ff_hot) at the residue,
   0.26 to 0.34 mV rms at the input, against 0.56 mV rms of 9-bit quantization noise. No transient
   figure of the stage holds noise, and the model's SNDR row holds the estimate.

Back end
   The model's back-end stages are ideal, so the converter figures hold the first stage alone. Back-end
   stages on transistors were not built.

Crossed corners
   Every row of the specification that was measured holds at the six crossings that the locked
   corners do not cover (sf and fs at 1.2 V and 27 C, ss at 1.32 V and -40 C, ff at 1.08 V and 105 C,
   tt with wcs and bcs passives; the 48 runs of ``make crossed`` on commit 2ce5c33, the commit of the
   |run|). The residue error of the extracted core is at most 1.52 mV there (ff at 1.08 V and 105 C,
   5 MS/s), and the loop margins are at least 58.9 degrees (differential) and 48.3 degrees (common
   mode), both at tt with bcs passives. At tt with bcs passives at 5 MS/s the residue bench stopped
   with a time step too small and gave no figure. Three figures of the project's own miss. At ff with
   1.08 V and 105 C the OTA's DC gain is 73.1 dB at 20 MS/s and 69.4 dB at 5 MS/s (extracted core),
   under the 72 dB of ``ota_dc_gain``, and the smallest Vgs of the sampling devices is 1.591 V
   (extracted core), against the 1.6 V that the design holds at ss_cold, where it is 1.622 V. At ss
   with 1.32 V and -40 C the output common mode of ``ota_cm`` ends 25.7 mV from ``vcm`` at 20 MS/s,
   over the 25 mV of ``ota_cm_error`` (schematic). The README gives every figure of those runs.

Open items
   Every open item of the project stands in ``signoff/pending``, which is shown here as it is:

   .. include:: ../signoff/pending
      :literal:

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - From
   * - Drawn MDAC core, 168 x 201 um
     - 33835
     - ``mdac_core.area_um2`` of the core's sign-off run
   * - Routed stage logic, die
     - 95995
     - ``die_area_um2`` of ``logic_flow``
   * - Routed stage logic, standard cells
     - 30600
     - ``cell_area_um2`` of ``logic_flow``

Device area of each leaf cell from its netlist (``make area`` on commit 2ce5c33):
gate area W L of every MOS device, plate area of every MIM capacitor and resistor, and the footprint of every kit
standard cell. Wiring, spacing and wells are not counted.

.. list-table::
   :header-rows: 1

   * - Cell
     - In the stage
     - Device area each (um2)
   * - bias_gen
     - 1
     - 914
   * - phase_gen
     - 1
     - 240
   * - bootstrap_switch
     - 2
     - 22741
   * - cap_array
     - 1
     - 538
   * - mdac_switches
     - 1
     - 212
   * - ota
     - 1
     - 1331
   * - comparator
     - 6
     - 275
   * - ref_ladder
     - 1
     - 77
   * - switch_decoder
     - 1
     - 621

The two bootstrapped switches hold most of the stage's device area in their boot capacitors.

The pictures of the drawn core and of the routed logic below are drawn with KLayout by ``make
layout-plot`` and ``make logic-plot`` from the GDS files that the |run| built.

.. image:: mdac_core_layout.png
   :alt: Layout of the MDAC core

.. image:: logic_layout.png
   :alt: Routed stage logic
