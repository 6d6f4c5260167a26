# Ingaro

Ingaro is the first stage of a 9-bit pipelined ADC for the receive path of an industrial single-pair
Ethernet PHY, on IHP SG13G2 at 1.2 V. It has no front-end sample-and-hold: bootstrapped sg13_hv switches
sample the input onto a merged-capacitor 2.5-bit MDAC while six comparators decide the stage code. The
MDAC amplifies the residue by four into the next stage. The feedback capacitor is swapped among the four
unit capacitors at every conversion by a permutation of the switch control words, so the offset that each
configuration leaves can be trimmed digitally. The stage runs at 20 MS/s, or at 5 MS/s with a quarter of
the bias current when `idle` is high. The stage logic captures the stage code, rotates the configuration
and, with the back end's code, removes each configuration's offset in an 11-bit output word. A
real-number model of the whole 9-bit pipeline, whose stage parameters come from block runs at each
corner, gives the converter's linearity. The datasheet, `doc/datasheet.rst`, tells you how to build the
stage into a converter.

```
            clk                                vrefp vrefn vcm        lrefp lrefn
             |                                       |                    |
        +----v-----+  ph1 ph1e ph2 strobe   +--------v-----------+        |
        | phase_gen|----------------------->| mdac_core           |       |
        +----------+                        |  cap_array 4+4      |       |
 inp,inn --+--> bootstrap_switch x2 ------->|  mdac_switches, ota |--> outp,outn (residue)
           |                                +--------^-----------+
           |                                         | fb/up/dn/mz words
           +--> subadc: ref_ladder + 6 comparators --+--> switch_decoder <-- cfg[3:0]
                       | t[5:0]                                               ^
                       v                                                      |
                  ingaro_logic (SystemVerilog, clocked on ph1): swap sequencer, encoder,
                  trim <-- b[6:0] (back end), trim_en, swap_en --> code[2:0], out[10:0]
 bias_gen (idle) --> ib_ota, ib_cmp0..5
```

## Results

Figures from the `signoff run` of both configurations that `.ci/run` made on a clean clone of commit
2ce5c33 on this machine (AMD EPYC processor at 2.45 GHz, on 5 of its 8 cores), over the corners of
`signoff/ingaro.limits.toml`: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C) and
ff_hot (1.32 V, 105 C). Both configurations ended in SIGNOFF PASS. The tables are printed by
`python3 -m ingaro.curves --markdown` from that run's `spec/values.csv`, the same lines as the
datasheet's tables. The worst figure is the one nearest the limit over the corners and both modes, the
typical one the worse of the two modes at tt, and the From column says whether a figure comes from the
model, from a bench that simulates the extracted MDAC core (with the other blocks on their schematics)
or from schematics only. Every row below was met. Each run of `signoff run` leaves its own table in
`build/signoff/NAME/spec/table.md`. That table and `spec/values.csv` write "schematic" for every row of
`signoff/ingaro.toml`, whose kind is models, the benches on the extracted core included, so the From
column is the project's own. In that run the `cells.spice` of every bench that the column calls
extracted core holds the extracted `mdac_core` with its 790 wiring capacitors.

| Row | Limit | Typical (tt) | Worst | Worst at | From | Bench |
|---|---|---|---|---|---|---|
| `function_typical` | at most 1 LSB | 0.272 | 0.272 | tt | extracted core | `stage_ramp` |
| `function_sine_typical` | at most 1 LSB | 0.393 | 0.393 | tt | extracted core | `stage_sine` |
| `function` | at most 1 LSB | 0.272 | 0.272 | tt | extracted core | `stage_ramp` |
| `residue_error` | at most 2 mV | 0.666 | 1.16 | ff_hot, 20 MS/s | extracted core | `residue` |
| `residue_error_idle` | at most 2 mV | 0.627 | 1.19 | ff_hot, 5 MS/s | extracted core | `residue` |
| `phase_margin` | at least 55 deg | 61.7 | 58.4 | ff_hot, 20 MS/s | extracted core | `ota_loop` |
| `cm_phase_margin` | at least 45 deg | 50.1 | 48.4 | ss_cold, 20 MS/s | extracted core | `ota_loop` |
| `bias_startup` | at most 2 us | 0.0937 | 0.147 | ss_hot | schematic | `bias_startup` |
| `threshold_n5` | -40 to 40 mV | -8.26 | -8.26 | tt, 3sigma of 30 samples | schematic | `subadc_mc` |
| `threshold_n3` | -40 to 40 mV | -8.39 | -8.39 | tt, 3sigma of 30 samples | schematic | `subadc_mc` |
| `threshold_n1` | -40 to 40 mV | -8.04 | -8.04 | tt, 3sigma of 30 samples | schematic | `subadc_mc` |
| `threshold_p1` | -40 to 40 mV | -8.16 | -8.16 | tt, 3sigma of 30 samples | schematic | `subadc_mc` |
| `threshold_p3` | -40 to 40 mV | -8.44 | -8.44 | tt, 3sigma of 30 samples | schematic | `subadc_mc` |
| `threshold_p5` | -40 to 40 mV | 10.1 | 10.1 | tt, 3sigma of 30 samples | schematic | `subadc_mc` |
| `sampled_sfdr` | at least 62 dBc | 95.8 | 91.7 | ff_hot, 20 MS/s | extracted core | `sfdr` |
| `power` | at most 3 mW | 1.64 | 1.64 | tt, 20 MS/s | extracted core | `stage_power` |
| `power_idle` | at most 0.9 mW | 0.565 | 0.565 | tt, 5 MS/s | extracted core | `stage_power` |
| `dnl_trimmed` | at most 0.5 LSB | 0.254 | 0.268 | ss_hot | model | `model` |
| `inl_trimmed` (stretch) | at most 0.75 LSB | 0.168 | 0.223 | ff_hot | model | `model` |
| `sndr_nyquist` (stretch) | at least 53 dB | 53.7 | 53.2 | ff_hot | model | `model` |
| `model_agreement` | at most 1 mV | 0.441 | 0.441 | tt | model and extracted core | `model_match` |
| `logic_bench` | at most 0 |  | 0 | no process corner | model and RTL | `logic_sim` |
| `logic_checks` | at least 1000 |  | 327663 | no process corner | model and RTL | `logic_sim` |
| `logic_reset` | at most 0 |  | 0 | no process corner | RTL | `logic_reset` |
| `logic_route` | at most 0 |  | 0 | no process corner | routed logic | `logic_flow` |
| `logic_setup_slack` | at least 0 ns |  | 20.2 | no process corner | routed logic | `logic_flow` |
| `logic_hold_slack` | at least 0 ns |  | 0.0854 | no process corner | routed logic | `logic_flow` |
| `core_residue_error` | at most 2 mV | 0.668 | 1.12 | ff_hot, 20 MS/s | extracted core | `core_residue` |

The drawn core itself (`signoff/mdac_core.toml`) passes DRC, LVS and its extraction (SIGNOFF PASS in
the same run), and its rows are the last of each table.

The model's figures are the worst of 20 seeds of unit-capacitor mismatch with the noise draw on. The
stretch SNDR row is met by 0.24 to 0.77 dB, and the noise estimate sets most of that margin. The model
carries the core's own gain loss of 0.05 to 0.15% through its settling factor. The figures of the
same run that no row holds (the model's OTA gain, the spread of the configuration offsets, the noise
estimate, the DNL with the noise draw off, the residue held by the next stage, the offsets' shift
between the modes and what the swap and the trim each buy) are given once, in the datasheet under
Electrical characteristics and Trim.

Rows of the project's own:

| Row | Limit | Typical (tt) | Worst | Worst at | From | Bench |
|---|---|---|---|---|---|---|
| `warm_up` | at most 0.1 mV | 0.0169 | 0.0178 | ss_hot, 20 MS/s | extracted core | `residue` |
| `reset_fraction` | at most 0.05 | 0.0071 | 0.0234 | ss_cold, 20 MS/s | extracted core | `residue` |
| `output_cm` | at most 25 mV | 5.08 | 20.0 | ff_hot, 5 MS/s | extracted core | `residue` |
| `overrange_recovery` | at most 2 mV | 0.847 | 0.847 | tt | extracted core | `overrange` |
| `mode_recovery` | at most 2 mV | 0.539 | 0.539 | tt | extracted core | `mode_change` |
| `cfg_in_amplify` | at most 0 | 0 | 0 | tt | extracted core | `stage_ramp` |
| `preamp_gain` | at least 3 | 3.92 | 3.55 | ss_hot, 20 MS/s | schematic | `comparator_gain` |
| `ota_dc_gain` | at least 72 dB | 80.4 | 74.4 | ff_hot, 5 MS/s | extracted core | `ota_loop` |
| `ota_cm_recovery` | at most 100 mV | 74.4 | 92.2 | ff_hot, 20 MS/s | schematic | `ota_cm` |
| `boost_peak` | at most 3 V | 2.75 | 2.80 | ff_hot, 20 MS/s | extracted core | `sfdr` |
| `comparator_skew` | at most 15 mV | 3.99 | 5.49 | ss_cold, 5 MS/s | schematic | `comparator_skew` |
| `comparator_bandwidth` | at least 300 MHz | 836 | 403 | ss_cold, 20 MS/s | schematic | `comparator_gain` |
| `phase_nonoverlap` | at least 0.3 ns | 0.653 | 0.522 | ff_hot, 20 MS/s | extracted core | `phases` |
| `phase_lead` | at least 0.1 ns | 0.344 | 0.258 | ff_hot, 5 MS/s | extracted core | `phases` |
| `boot_turn_off` | at most 0.5 V | -0.0768 | 0.0184 | ss_hot, 5 MS/s | extracted core | `phases` |
| `ota_offset` | -10 to 10 mV | -8.74 | -8.74 | tt, 20 MS/s, 3sigma of 30 samples | schematic | `ota_offset` |
| `ota_cm_error` | at most 25 mV | 14.6 | 21.9 | ss_cold, 20 MS/s | schematic | `ota_cm` |
| `ota_bandwidth` | at least 70 MHz | 98.7 | 72.1 | ss_hot, 20 MS/s | extracted core | `ota_loop` |
| `threshold_n5_idle` | -40 to 40 mV | 6.97 | 6.97 | tt, 5 MS/s, 3sigma of 30 samples | schematic | `subadc_mc` |
| `threshold_n3_idle` | -40 to 40 mV | -6.23 | -6.23 | tt, 5 MS/s, 3sigma of 30 samples | schematic | `subadc_mc` |
| `threshold_n1_idle` | -40 to 40 mV | -6.21 | -6.21 | tt, 5 MS/s, 3sigma of 30 samples | schematic | `subadc_mc` |
| `threshold_p1_idle` | -40 to 40 mV | -6.02 | -6.02 | tt, 5 MS/s, 3sigma of 30 samples | schematic | `subadc_mc` |
| `threshold_p3_idle` | -40 to 40 mV | -6.82 | -6.82 | tt, 5 MS/s, 3sigma of 30 samples | schematic | `subadc_mc` |
| `threshold_p5_idle` | -40 to 40 mV | -8.10 | -8.10 | tt, 5 MS/s, 3sigma of 30 samples | schematic | `subadc_mc` |
| `unit_cap_match` | at most 20 aF | 4.03 | 4.03 | tt | extracted core | `unit_caps` |
| `core_reset_fraction` | at most 0.05 | 0.0072 | 0.0251 | ss_cold, 20 MS/s | extracted core | `core_residue` |
| `core_output_cm` | at most 25 mV | 5.82 | 20.2 | ff_hot, 5 MS/s | extracted core | `core_residue` |

Every open row stands in `signoff/pending` with its figure, and no part of the specification is left
unbuilt.
Four faults are planted by `signoff run`: both Miller capacitors of the OTA drawn and netlisted at a
fifth of their size fail `phase_margin` on the extracted core (29.0 degrees at ff_hot), the first-stage
NMOS cascode gates on the sink bias net take the OTA gain of the model's OTA run to 37.4 to 40.9 dB and
fail `dnl_trimmed`, a trim that subtracts the
mean of configuration k alone fails `logic_bench`, and a unit capacitor of the array drawn 10% shorter
fails `lvs` of the core. Under the cascode fault the model's settling factor stays at 1, because the
drawn core does not change, and the model gave 1.000 LSB of DNL (missing codes) at the four corners.
All four were caught in the recorded run.

![Ramp and sine through the stage](doc/stage_demo.png)

The plot is written by `python3 -m ingaro.demo --reuse build/signoff/ingaro/spec` from the stage_ramp and
stage_sine runs at tt of the clean-clone sign-off run of commit 78f73b2, with the extracted core before the
repair of the OTA's reset and CMFB: the stage code as D Vref/4, the residue held by the next stage, and
the input reconstructed from both. It was not drawn again from the later runs.

## Datasheet

`doc/datasheet.rst` is the user guide of the stage, with its pins, operating conditions, electrical
characteristics, modes, trim, known limits and area. Its two tables of rows
(`doc/datasheet_tables.rst`) and its curves (`residue_corners.png`, `residue_waveform.png`,
`model_linearity.png`, `model_spectrum.png` and `power.png` in `doc/`) are generated by
`python3 -m ingaro.curves` (`make datasheet RUN="..."`) from the `spec/values.csv` and the run folders
of a sign-off run, and each names that run. The layout pictures come from `make layout-plot` and
`make logic-plot`. The committed ones come from the run that the Results section names.

## Benches

The residue rows run on the MDAC core with its bootstrapped switches, the stage's own phase generator and
bias generator, and the next-stage input, while the bench forces the stage code and sets the control words
through the decoder's own output gates (`benches/core_harness.sp`). `residue` forces the code one step off
at a threshold, so the residue reaches +/-0.49 V at every code from -3 to +3, in every configuration and
both signs, and the sign alternates from one conversion to the next. The core's own bench,
`core_residue`, takes the codes -3, -1, +1 and +3 alone in the same pattern, which still covers the whole
output range in both signs and every configuration. Both benches also fit the error to a common offset,
a gain error and a level step for each step of D, and print the slope (`dac_slope_mv`) and the gain error
(`gain_error_pct`). `overrange` holds 1.1 times full scale for four conversions, and `mode_change`
converts at 5 MS/s, then 20 MS/s, then 5 MS/s. The whole-stage benches (`stage_ramp`, `stage_sine`,
`stage_power`) run every block on transistors with the stage logic in d_cosim. `phases` runs the phase
generator with the whole stage as its load.

`sfdr` samples the sine through both bootstrapped switches onto the drawn core and reads the sampled
value as amplify uses it: the mean differential voltage across the four units of each side 0.1 ns after
ph1e falls, when the top plates are open and the bottom plates still track. The voltage across unit 0
after ph1 falls, when both plates float, is printed beside it as `sfdr_floating_dbc`, which no row
reads. `make sfdr-residue` runs the extracted core with its code forced on the same sine and shows that
the amplified residue follows the first reading.

`ota_loop` (`ingaro/loop.py`) holds the extracted core in amplify in configuration 0 with its own
switches, both bootstrapped switches open, the bias generator and the next stage in its sampling state.
It copies the core from the sign-off netlist with the gates of the input pair and of the CMFB device M15
on ports of their own, and takes each return ratio by Middlebrook's double injection at those gates
with every other loop closed: the differential loop at the input pair (`pm_deg`, `ugf_mhz`) and the
common-mode loop at M15 (`cm_pm_deg`). The top plates and `ctl` take their operating point through
DC-only ties (1e12 H), which are open in the AC sweep. The DC gain is the output over the input-pair
gates at 1 Hz.

The next-stage input of every stage and core bench (`benches/next_stage.sp`) is bottom-plate sampled: its
top plates open on the clock edge that ends ph2 and its bottom plates at ph2 falling, with a 0.35 V input
common mode. The residue rows read the amplifier output 0.2 ns before ph2 falls, and the value held by the
next stage is printed beside it as `next_stage_error_mv`. The function rows read the held value.
`ota_cm` also prints `residue_error_mv`, the output at the ph2 crossing where it already moves, which no
row reads.

Every stage and core bench powers up from 0 V, because the operating point does not converge at ss_cold.
The stage and core benches ramp their supplies over 30 ns, because over 20 ns some runs stopped with a
time step too small in power-up. The residue benches warm up for 12 conversions (0.6 us at 20 MS/s,
2.4 us at 5 MS/s) and the others for 10, and the row `warm_up` holds that the core has settled by then.
The whole-stage benches run with a relative tolerance of 3e-3, a longest step of 2 ns (1 ns in
`stage_ramp`, where 2 ns stopped the run at tt) and the KLU solver. The residue, overrange and
mode-change benches keep the default tolerance with a longest step of 1 ns at 20 MS/s and 2 ns at
5 MS/s, and `sfdr` a relative tolerance of 1e-4, because looser settings moved their figures by more
than a tenth of their margins (design notes, Simulation time). The whole-stage, residue, overrange,
mode-change, `sfdr` and `phases` benches integrate with the trapezoidal rule, the others with the Gear
rule of the configurations, and every ngspice run uses one thread.

## Trim logic

`ingaro_logic` (`rtl/`) holds the swap sequencer, the thermometer encoder and the trim. Every register
changes on the rising edge of ph1, and every register has a reset value. Its ports, the back end's
timing, the output word and the way to take a trim run are given once, in the datasheet's Pins and Trim
sections.

On the edge that captures D1 of a conversion, the logic also registers the configuration k of that
conversion, before the sequencer advances it, and delays both by L = 5 edges, so each `b` meets the D1
and k of its own conversion. A trim run adds each `b` into one of four 19-bit accumulators and begins at
the next conversion of configuration 0, so each configuration gets exactly 4096 codes. A run cut short
by either input, or by a break in the rotation, changes nothing.

## Pipeline model

The model (`model/`) is a real-number SystemVerilog description of the 9-bit pipeline, compiled once by
Verilator in the build. Its first stage solves the charge of each side at the end of amplify in
configuration k,

    Vres = ((sum_i C_i Vin - sum_{i != k} C_i d_i Vref) / (C_k + (sum_i C_i + Cin) / A) + Vos_k) * s

with d_i the role word of unit i, A the OTA's DC gain, Cin its input capacitance, Vos_k the offset of
configuration k and s the settling factor of the amplify window, plus a seeded Gaussian noise draw. The
six thresholds decide D. The back-end stages are ideal and deliver B = floor((Vres / Vref + 1) 64) in
7 bits, L = 5 conversions late, into the project's own `ingaro_logic`.

The `model` bench (`ingaro.model`) takes every parameter from runs at the corner of the sign-off run:

| Parameter | Run |
|---|---|
| C_i, eight units | the extracted core's unit capacitors (the kit's cap_cmim of the drawn size plus the wiring between its plates), with the kit's mismatch of 1% over the square root of the area in um2 drawn for 20 fixed seeds |
| A, Cin | an AC run of the OTA schematic in the amplify configuration with the next-stage load (`benches/model_ota.sp`) |
| Vos_k | ten conversions of warm-up and four at zero input of the extracted core at 20 MS/s (`benches/model_core.sp`) |
| s | eight conversions of the same core run at the full residue (D = -3 and +3, both signs, every configuration), fitted against the model's own residue at the AC gain with the last residue's memory and a common offset taken out, held at most 1 |
| Thresholds | one transient of the sub-ADC schematic (`benches/model_subadc.sp`) |
| Noise | `.noise` of the OTA in amplify from 1 kHz to 10 GHz and kT/C of the sampling, an estimate |

For each seed the model takes a trim run on the calibration sine, then a code-density ramp of 34816
samples over 1.016 times full scale (67 a code) and a coherent -1 dBFS sine of 1983 cycles in 4096
samples (0.484 fs). DNL is taken from the 9-bit code, INL from the output word (the mean word in each
code-wide input bin against the best-fit line), and SNDR from the output word. `dnl_quiet_lsb` is the
worst DNL with the noise draw off. The same 20 noisy seeds also run with `swap_en` held low
(`dnl_held_lsb`, `inl_held_lsb`, `sndr_held_db`) and with the swap and no trim (`dnl_untrimmed_lsb` and
the others), so that what the swap and the trim buy is printed beside the trimmed figures. The settling
factor is printed as `settle_error_ppm`, with the unclamped ratio and the memory beside it. `model_match` runs the extracted core with the stage code forced over
the 64-step ramp of `stage_ramp`, reads the amplifier output 0.2 ns before ph2 falls, and compares the
model's residue at the same inputs, codes and configurations with its noise draw off. It also takes the
core's offsets at 5 MS/s and prints `idle_trim_shift_mv`, the largest change of a configuration's offset
less the mean of the four between the modes, which a held trim leaves after a change of `idle`.

## Notes on this cut

Where the design departs from the plan, or a figure is not what it seems, it is said here:

- A unit whose DAC role is zero has its two bottom plates shorted together and also tied to `vcm`, so the
  top-plate common mode is anchored in every code.
- The OTA shorts its first-stage outputs in ph1 through 5/0.3 um NMOS and 5/0.2 um PMOS devices, the
  lengths where each conducts best at mid-rail, so every amplify starts from a balanced output at every
  corner (row `reset_fraction`).
- The CMFB senses on 20 fF and refreshes through 30 fF, with about 460 fF from `ctl` to vss, so its
  wiring does not move the loop's equilibrium and the output common mode of the extracted core stays
  within 25 mV of `vcm` (row `output_cm`).
- The sampling devices are 44/0.6 um with 80 to 90 ohm at tt, over the plan's 60 ohm, because the switches
  were sized for the plan's 0.25 mW budget of the phase generator, switches and decoder.
- The comparator input capacitors are 80 fF, and the input path tracks at 403 MHz or more at 20 MS/s.
- The stage logic runs in d_cosim, so its own power is not in `stage_power`. The kit buffers that drive
  the decoder are.
- `ota_cm` and `ota_offset` run the OTA schematic, which has no wire loads now that the core is drawn.
  `ota_loop` runs the extracted core.
- The sampled SFDR read as amplify uses it is at least 91.7 dBc on the extracted core (`sfdr` at
  ff_hot in the clean-clone run of 2ce5c33), while the voltage across one unit after both plates
  float gives 69.5 dBc there. In the run of b9d82af, before the change of the OTA's second stage,
  nulling resistors and load mirror, the two readings were 80.2 and 64.2 dBc at ss_cold.
- Noise is an estimate from `.noise` of the OTA in amplify and kT/C of the sampling (the `model`
  bench), because ngspice has no periodic noise analysis and its devices are silent in transient.

## Layout of the MDAC core

The MDAC core is drawn in Magic by `layout/mdac_core.tcl`, which `make layout` runs in an empty
`build/layout/`. It sources one procedure file for each part (`ota.tcl`, `cap_array.tcl`,
`switches.tcl`, with the shared placement procedures in `common.tcl`), places the kit's device
generators, draws every wire itself and joins the parts. The GDS and the .mag files are built, never
committed.

![MDAC core layout](doc/mdac_core_layout.png)

From top to bottom the core holds the OTA, the top-plate switches, the capacitor array and the
bottom-plate switches with their drivers, mirror-symmetric about one vertical axis with the p side on the
left. Supplies, clocks, `vcm` and the outputs run on Metal4 trunks down both sides. The core measures
168 x 201 um (33835 um2, `mdac_core.area_um2` of `signoff run signoff/mdac_core.toml`).

| Part | Matching |
|---|---|
| Capacitor array | Eight 8.2 um cap_cmim units in one row in the order p0 n0 n1 p1 p2 n2 n3 p3, common centroid for both sides, with a full ring of 22 dummy units tied to vss and vss TopMetal1 strips between the columns |
| Array routing | Bottom plates leave downward on Metal4 under a vss Metal5 sheet, top plates leave upward on TopMetal1 and TopMetal2; no bottom-plate route crosses a top-plate net, and in the extracted core each bottom plate keeps 4.0 aF to the other side's top plate, as in the array alone |
| OTA input pair | One 8-finger row, dummy A B B A A B dummy; with three fingers each, the two centroids differ by a third of a finger pitch |
| OTA mirrors and pairs | M3/M4, M5/M6, M9/M10, M11/M12, M13/M14 mirrored about the axis with a dummy finger at each end; the tail, the zero resistors and every capacitor pair mirrored |
| Switches | One column of switches for each bottom plate, at the pitch of the array; the n column of each unit mirrors its p column |

`signoff/mdac_core.toml` checks DRC and LVS of the drawn core, extracts it (capacitance only) and runs
the row `core_residue_error` on it. In `signoff/ingaro.toml` the core is listed with its layout, so every
bench that instantiates `mdac_core` (`residue`, `overrange`, `mode_change`, `sfdr`, `phases` and the
whole-stage benches) simulates the extracted core, and so does `ota_loop`, which takes it from the
same netlist. `ota_cm` and `ota_offset` run the OTA schematic. In the core's bench the bootstrapped switches, the phase generator
and the bias generator are a fixture on their schematics (`benches/core_residue.sp`), since only the core
is drawn. The two configurations run the same residue deck, but their figures differ by up to 0.04 mV
(1.17 and 1.21 mV at ff_hot in idle), because the delay cells of the phase generator are simulated from
the kit's cell netlist in the stage configuration and from signoff's Magic extraction of the cell, with
its wiring, in the core configuration (read from the two runs' `cells.spice`). The eight extracted unit capacitors, each the kit's cap_cmim of its drawn size plus the
extracted wiring between its own plates, match within 4.0 aF (`unit_caps`, row `unit_cap_match`, at most
20 aF). The planted fault `short_unit_capacitor` draws the unit of `bot_p1` 10% shorter and must fail
`lvs`.

## Crossed corners

Each block's shortest bench and the residue bench were run once outside CI at the crossings that the
specification's ranges allow: sf and fs at 1.2 V and 27 C, ss at 1.32 V and -40 C, ff at 1.08 V and
105 C, and tt with the resistors and capacitors at wcs and at bcs (the 48 runs of `make crossed`,
configuration `sweeps/crossed.toml`, here three at a time). Every figure below comes from one `signoff sim` of each bench at
each corner on commit 2ce5c33, the commit of the clean-clone run that the Results section names, with
the extracted core in `ota_loop`, `residue`, `sfdr` and `phases` and the schematics elsewhere. Every
row of the specification that was measured holds at all six crossings. The residue bench stopped in
one run, as said below.

| Corner | bias_startup (us) | OTA gain, 20 / 5 MS/s (dB) | phase margin (deg) | CM phase margin (deg) | ota_cm error / recovery (mV) | preamp gain | threshold shift under slope (mV) | shortest non-overlap (ns) | sampled SFDR (dBc) | boost peak (V) | smallest Vgs (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sf, 1.2 V, 27 C | 0.098 | 81.2 / 81.9 | 61.7 | 50.0 | 20.2 / 74.8 | 4.04 | 3.98 | 0.642 | 96.3 | 2.781 | 1.823 |
| fs, 1.2 V, 27 C | 0.090 | 80.0 / 78.1 | 61.7 | 50.2 | 9.7 / 73.8 | 3.83 | 3.99 | 0.661 | 97.2 | 2.704 | 1.764 |
| ss, 1.32 V, -40 C | 0.091 | 84.8 / 87.5 | 61.9 | 50.2 | **25.7** / 93.7 | 4.59 | 4.49 | 0.587 | 111.2 | 2.924 | 1.991 |
| ff, 1.08 V, 105 C | 0.121 | 73.1 / **69.4** | 62.4 | 50.9 | 6.1 / 52.7 | 3.22 | 3.49 | 0.698 | 107.3 | 2.529 | **1.591** |
| tt, wcs passives | 0.100 | 81.0 / 79.9 | 64.3 | 51.7 | 13.8 / 74.2 | 3.78 | 4.49 | 0.652 | 102.1 | 2.748 | 1.796 |
| tt, bcs passives | 0.087 | 80.2 / 80.8 | 58.9 | 48.3 | 16.1 / 74.6 | 4.14 | 2.99 | 0.653 | 111.4 | 2.745 | 1.795 |

Phase margins, common-mode margins, gains, shifts and non-overlaps are the worse of the two modes, and
`ota_cm` gives the larger error and recovery of the two. The margins are the return ratios of
`ota_loop` on the extracted core. The residue error of the extracted core at the same corners, against
the 2 mV of `residue_error`:

| Corner | 20 MS/s (mV) | 5 MS/s (mV) | warm_delta_mv, worse mode | reset_fraction, worse mode | output_cm_mv, worse mode |
|---|---|---|---|---|---|
| sf, 1.2 V, 27 C | 0.640 | 0.578 | 0.0045 | 0.0078 | 11.2 |
| fs, 1.2 V, 27 C | 0.716 | 0.705 | 0.0037 | 0.0089 | 8.7 |
| ss, 1.32 V, -40 C | 0.448 | 0.367 | 0.0009 | 0.0100 | 16.2 |
| ff, 1.08 V, 105 C | 1.345 | 1.524 | 0.0068 | 0.0076 | 18.0 |
| tt, wcs passives | 0.649 | 0.613 | 0.0004 | 0.0074 | 5.6 |
| tt, bcs passives | 0.713 | stopped | 0.0017 (20 MS/s) | 0.0067 (20 MS/s) | 5.4 (20 MS/s) |

At tt with bcs passives at 5 MS/s the residue bench stopped 6.41 us into its run, after 20 of its 32
measured conversions, with ngspice's "Timestep too small" at `vrefp`, so it printed no figure. The
residues of the conversions before it were normal. A scratch run of the same deck with the longest
step of 1 ns, the bench's setting at 20 MS/s, in place of 2 ns ran through and gave 0.660 mV of
residue error, 0.0010 mV of `warm_delta_mv`, 0.0060 of `reset_fraction` and 5.0 mV of `output_cm_mv`.
The stop stands in `signoff/pending` (`crossed_residue_stop`).

Three figures of the project's own miss at a crossing, and each stands in `signoff/pending`:

- At ff with 1.08 V and 105 C the OTA's gain is 69.4 dB in idle, under the 72 dB of `ota_dc_gain`
  (`crossed_ota_gain`), and the smallest Vgs of the sampling devices is 1.591 V against the plan's
  1.6 V, which the design holds at ss_cold (1.622 V there, `crossed_boot_vgs`).
- At ss with 1.32 V and -40 C the output common mode of `ota_cm` ends 25.7 mV from `vcm` at 20 MS/s,
  over the 25 mV of `ota_cm_error` (`crossed_ota_cm_error`).

The bias generator's start-up at ss with 1.32 V and -40 C, which once stayed half on, is held by
`bias_startup` at the locked corners and started in 0.091 us here.

## Area

Device area of each leaf cell from its netlist (`make area`, run on commit 2ce5c33):
gate area W L of every MOS device, plate area of every MIM capacitor and resistor, and the footprint of every kit standard cell. Wiring, spacing
and wells are not counted, so the drawn cells will be larger.

| Cell | Device area (um2) |
|---|---|
| bias_gen | 914 |
| phase_gen | 240 |
| bootstrap_switch (one a side) | 22741 |
| cap_array | 538 |
| mdac_switches | 212 |
| ota | 1331 |
| comparator (one of six) | 275 |
| ref_ladder | 77 |
| switch_decoder | 621 |

The two bootstrapped switches take about 0.045 mm2 of MIM capacitors, most of the stage's device area.
The drawn MDAC core (OTA, array with its dummy ring, switches and their wiring) takes 33835 um2, 16 times
the device area of its three leaves. The routed stage logic takes a die of 95995 um2 with 30600 um2 of
standard cells (`die_area_um2` and `cell_area_um2` of `logic_flow` in the run of d659cd0), larger
than the drawn core, because the flow places it at 35% utilization.

## Getting started

You need the tools of this machine kind on the path: ngspice 45, xschem, Magic, Verilator, Icarus
Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, make,
Python 3, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that the project is
judged by.
Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in
`signoff/pending`.

```
make demo    # install the Python packages, build, and run a ramp and a sine through the stage at tt
make test    # install the Python packages and run the measurement tests
```

`make demo` runs the two stage benches side by side on two cores, prints the code and residue of each of
the 64 conversions of both runs as a table and writes `build/demo/stage_demo.png`. On a fresh clone of
commit 5181986 (the benches of b9d82af) with an empty HOME, `make demo` took 20.0 minutes of wall time
and 38.2 CPU-minutes, build included, on 3 cores of the 2.0 GHz Intel Xeon machine while a clean-clone
CI run used the other five. The two stage benches take about 16 CPU-minutes each, so the demo can't be much shorter
until the whole-stage benches are.

Other targets:

| Target | What it does |
|---|---|
| `make netlists` | netlists every xschem leaf into `build/xschem/` |
| `make cosim` | builds the Verilator library of the stage logic for d_cosim |
| `make bench BENCH=ota_loop CORNER=tt` | runs one bench at one corner through `signoff sim` |
| `make signoff` | runs `signoff run signoff/ingaro.toml`, every bench at every corner |
| `make crossed` | runs each block's shortest bench and the residue bench at the crossed corners, outside CI |
| `make area` | prints the device area of every leaf cell |
| `make model` | compiles the pipeline model and the model-match bench with Verilator |
| `make model-tone` | takes trim runs with a tone at fs/4 and with the calibration sine on the model, outside CI |
| `make model-offsets` | records the core's configuration offsets under the kit's device mismatch for the model's 20 seeds at tt, outside CI |
| `make sfdr-residue` | runs the extracted core with its code forced on the sfdr bench's sine at ss_cold and tt, and compares the amplified residue with both readings of the sampled value, outside CI |
| `make logic` | compiles the logic bench (Verilator) and the reset test (Icarus) |
| `make logic-sim`, `make logic-reset` | runs the logic bench or the reset test |
| `make flow` | takes the stage logic through the stock OpenROAD flow into `build/flow/` |
| `make logic-plot` | redraws `doc/logic_layout.png` from the routed logic |
| `make datasheet RUN="..."` | redraws the datasheet's tables and curves in `doc/` from the sign-off runs in `build/signoff/`, naming the run as given, and both layout pictures |
| `make layout` | draws the MDAC core in Magic into `build/layout/` |
| `make layout-plot` | redraws `doc/mdac_core_layout.png` from the core's GDS with KLayout |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: bias_gen, phase_gen, bootstrap_switch, cap_array, mdac_switches, ota, comparator, ref_ladder, switch_decoder |
| `spice/` | levels above the leaves: mdac_core, subadc, ingaro_stage |
| `layout/` | the Magic script of the drawn MDAC core and its parts, and the configuration that extracts it for `make extracted` |
| `rtl/` | stage logic: swap_sequencer, thermometer_encoder, trim, ingaro_logic |
| `model/` | the real-number model of the pipeline: stage_model, backend_model and the testbenches of the model and of the match |
| `flow/` | the flow script of the stage logic, its configuration, constraints and the OpenROAD steps that it adds |
| `benches/` | ngspice testbenches; `stage_harness.sp` holds the sources and the logic of the whole-stage benches, `core_harness.sp` those of the core benches, `next_stage.sp` the next-stage input, `model_*.sp` the block runs of the model, `logic/` the logic bench and the reset test |
| `ingaro/` | measurements of the stage benches (reconstruction, residue error, reset, common mode, recovery, sine fit, spectrum), the model's driver and linearity (DNL, INL, SNDR), the logic and flow readers, the device area and the demo |
| `sweeps/` | the configurations of the runs outside CI: the crossed corners, the sampled value against the amplified residue, and the core's offsets under the kit's mismatch |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `tests/` | tests of the measurements, and the planted faults |
| `doc/` | the datasheet with its generated tables and curves, the layout pictures, the design review and the design notes |

## Simulation time

The clean-clone run of `.ci/run` of commit f856077 took 188.5 CPU-minutes (user and system time of
the whole run: 187.4 user and 1.1 system) and 46.3 minutes of wall time on this machine, an AMD EPYC
processor at 2.45 GHz, with an empty HOME. It ran on 5 of the machine's 8 cores (`taskset`) with nothing
else running, so `signoff run` ran five simulations at a time. Its tables are the same as those of the
run of 2ce5c33 in the Results section to the last digit, because f856077 changes only comments and the
datasheet, and that run, with the crossed-corner runs on the other three cores for its first 38
minutes, took 196.7 CPU-minutes and 47.3 minutes. The 200 CPU-minutes that fit CI on 2 cores are set on
a 2.0 GHz machine, and these runs were taken on a faster one, so they do not close `ci_time`, which
stays in `signoff/pending` with the figures of that machine.

The clean-clone run of commit b9d82af on a 2.0 GHz Intel Xeon machine took 414.9 CPU-minutes and
98.4 minutes on 5 of its 8 cores. The CPU time of each bench at each corner in that run, read every 3 s
from the process table (seconds of every run of the bench at the corner, 20 MS/s / 5 MS/s where the
bench runs both modes, the 30 mismatch samples of `subadc_mc` and `ota_offset` added up, the planted
faults' reruns on rows of their own), the largest first, is below. Its `ota_loop` and `miller_fifth`
lines are those of the loop bench of that commit on the OTA schematic. In the run of 2ce5c33, `ota_loop`
on the extracted core took 3 to 36 s a run (85 s over its eight runs) by its own count, and the Miller
fault's runs 100 s after the fault's own build of the layout and the extraction.

| Bench | Configuration | tt (s) | ss_cold (s) | ss_hot (s) | ff_hot (s) | All runs (min) |
|---|---|---|---|---|---|---|
| `stage_ramp` | stage | 1014 | 1122 | 993 | 1010 | 69.0 |
| `subadc_mc` | stage | 1888 / 1272 |  |  |  | 52.7 |
| `sfdr` | stage | 661 | 728 | 677 | 652 | 45.3 |
| `residue` | stage | 254 / 308 | 244 / 326 | 246 / 303 | 240 / 310 | 37.2 |
| `core_residue` | core | 222 / 291 | 245 / 297 | 228 / 272 | 217 / 274 | 34.1 |
| `phases` | stage | 293 / 199 | 314 / 226 | 275 / 201 | 269 / 191 | 32.8 |
| `ota_cm` | stage | 187 / 142 | 206 / 152 | 193 / 142 | 191 / 158 | 22.8 |
| `stage_sine` | stage | 992 |  |  |  | 16.5 |
| `comparator_skew` | stage | 122 / 100 | 144 / 121 | 110 / 112 | 100 / 109 | 15.3 |
| `logic_flow` (OpenROAD and Yosys) | stage | 828 |  |  |  | 13.8 |
| `model` | stage | 178 | 180 | 176 | 170 | 11.7 |
| `model_match` | stage | 665 |  |  |  | 11.1 |
| fault `cascode_bias` | stage | 184 | 160 | 171 | 138 | 10.9 |
| `stage_power` | stage | 247 / 328 |  |  |  | 9.6 |
| `mode_change` | stage | 499 |  |  |  | 8.3 |
| `overrange` | stage | 179 |  |  |  | 3.0 |
| `comparator_gain` | stage | 13 / 17 | 12 / 18 | 11 / 15 | 7 / 15 | 1.8 |
| `ota_loop` | stage | 7 / 8 | 14 / 13 | 6 / 5 | 3 / 4 | 1.0 |
| fault `miller_fifth` | stage | 7 / 6 | 11 / 14 | 6 / 7 | 4 / 3 | 1.0 |
| `ota_offset` | stage | 19 / 16 |  |  |  | 0.6 |
| `bias_startup` | stage | 6 | 6 | 6 | 9 | 0.5 |
| DRC, LVS and extraction of the core | core |  |  |  |  | 0.5 |
| `unit_caps`, `logic_sim`, `logic_reset`, the faults `trim_mean` and `short_unit_capacitor` | both |  |  |  |  | under 0.5 each |

The build, the tests, the post steps, the datasheet's curves and processes shorter than the 3 s of a
reading took the remaining 16 CPU-minutes. CPU time depends on the load of the machine: the same run of `stage_ramp` at tt took
936 s in a clean-clone run of e32c8c7 that shared the cores with other simulations and 1014 s here,
and that run of e32c8c7 took 420 CPU-minutes in all, so compare times only within one run. The cuts of
this round (design notes, Simulation time) saved about 40 CPU-minutes in runs of the changed benches
made side by side with their old decks, most of it in `core_residue`, `bias_startup`, `ota_cm`,
`stage_power` and `mode_change`, and the load of this run took most of it back. The whole-stage
benches, the sub-ADC's mismatch samples, `sfdr`, `phases` and the residue benches take three
quarters of the run. ngspice holds the truncation tolerance at 1 in every deck with the stage logic in
d_cosim, and its default of 7 took 46% less CPU time in the whole-stage benches and `phases`, but moved
the ramp error at ss_cold and the sine error at tt by more than a tenth of their margins (design notes,
Truncation tolerance held at 1 by the stage logic), so it is not taken.

The two benches added outside CI cost, in scratch runs: `make sfdr-residue` 612 CPU-seconds at
ss_cold and 538 s at tt (commit cbba3e8), and `make model-offsets` 2020 CPU-seconds for its 20 mismatch
samples at tt (commit 6c46597). `make crossed` took 242 CPU-minutes for its 48 runs on commit
f0c2e53 on the 2.0 GHz machine, most of it in `sfdr`, `residue`, `phases` and `ota_cm`, and the same
48 runs on commit 2ce5c33, three at a time on this machine, took 113.5 CPU-minutes and 38 minutes.

A whole-stage conversion at 20 MS/s takes about 13 s of one core, so a `stage_ramp` run of 75
conversions (10 of warm-up) takes 16 to 19 minutes. A whole-stage bench holds at most 64 measured
conversions after its warm-up, and a sub-ADC mismatch sample 8 conversions in one transient. Every
ngspice run uses one thread.

## Continuous integration

`.ci/run` installs the Python packages, builds the netlists, the cosimulation library, the compiled
model, the logic bench and reset test, the core's layout and its merged extraction from source, runs the
tests, prints `signoff/pending` and runs `signoff run` on
every configuration in `signoff/` (`ingaro.toml` for the stage, `mdac_core.toml` for the drawn core).
It then draws the datasheet's tables and curves from its own runs into `build/datasheet/`, which fails
when a figure that they need is missing or when the model's seed logs disagree with its rows. It fails on
SIGNOFF FAIL, on a failed test or when the curves can't be drawn.
