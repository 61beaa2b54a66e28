# tafslope

tafslope is an 8-bit current-mode time-domain successive-approximation ADC, built as a hard macro for the photodiode channel of a wearable heart-rate and SpO2 chip on SKY130 at 1.8 V. It wakes from power-down, converts a photocurrent of 0 to 4 times a 0.5 uA reference current, and sleeps again. The input LSB is Iref/64 (7.8 nA) and the code gain is 5/6, so a dark input codes about 9 and 4 Iref about 224, which leaves the untrimmed gain room for its mismatch spread on both sides.

The conversion is time-domain residue doubling. A 1 MHz clock is counted dual-slope style for the two MSBs. Each of the six further bits turns the residue time into a voltage on one capacitor and back into time on its matched twin, then back again on the first, so the residue time doubles with a gain of 1 + C_Y/C_X and one reference unit does every ramp. The residue sign alternates between stages and the control logic corrects it, and an extra clock period in every time-to-voltage step (the 1+epsilon cycle) keeps small residues off zero. A pedestal of Iref/4 rides on the photocurrent copy for the one-clock sample, so a dark input still has a real comparator crossing.

Every block is hand-written SPICE on the sky130A PDK, the control logic is SystemVerilog co-simulated in ngspice through Verilator and d_cosim, and the whole converter converts on transistors. The core, which holds every device whose matching sets the accuracy, is drawn in Magic by one script and every bench runs on its extraction. The real-number model and the logic testbench run in Icarus Verilog, and the model takes its parameters from block runs on the same netlists at each corner. The control logic goes through the PDK's stock OpenROAD flow on sky130_fd_sc_hd. The [datasheet](doc/datasheet.md) gathers the figures for an integrator.

## Block diagram

```
             VDDA  IREF                          VDDD  CLK RST_N START PD
              |     |                              |    |    |     |    |
        +-----+-----+--------------------------+   |  +-+----+-----+----+--+
        |  tafslope_bias -> tafslope_refmirror  |   |  |    tafslope_ctrl   |
        |      |                 | vbp vbpc     |   |  | (SystemVerilog in  |
 PDIN --+- tafslope_conveyor     | vcas_u       |   |  |  d_cosim)          |
        |      | icopy           v              |   |  +--+-----------+-----+
        |  +---v------------------------------+ |   |     | init samp |CODE[7:0]
        |  | tafslope_core                     | |   |     | msb arm   |DONE
        |  |  C1, C2 (4 x 0.75 pF MIM each)    | |   |     | clrb  ^trip
        |  |  reset switches, reference unit   |<+---+-----v-----+----+
        |  |  steering cascodes, followers,    | |   | tafslope_drivers |
        |  |  comparator input pair  (drawn)   | |   | stage state,     |
        |  +-------------+--------------------+ |   | one-shots, gate  |
        |   d1 d2 tail   |                    ^   |   | drivers          |
        |  tafslope_comparator --- cmp ------------+-->|                  |
        +------------------------------------------+   +------------------+
```

| Cell | Contents |
|---|---|
| `tafslope_core` | Drawn. C1 and C2, their reset switches, the PMOS reference unit (four segments) with its fixed cascode and steering cascodes to C1, C2 and the dump, the pedestal segment into the copy node, the copy's steering cascodes, one low-Vt PMOS source follower per capacitor, and the comparator's input pair |
| `tafslope_conveyor` | Regulated-cascode input on PDIN with a low-gain regulator, 0.6 uA floor bias, output copy at 5/6 (five of six unit fingers) with the copied floor removed at the copy node, power-down clamp |
| `tafslope_refmirror` | IREF diode behind a power-down switch, the unit's master, cascode and steering biases |
| `tafslope_comparator` | Tail, folded cascode and output stages behind the core's input pair, with an inverter output |
| `tafslope_bias` | Beta-multiplier reference on res_high_po with start-up and power-down |
| `tafslope_drivers` | Stage state (an interlocked static parity flip-flop, trip latches), reset one-shots, steering gate drivers, PD buffering |
| `tafslope` | Top level: the blocks and the co-simulated control logic |
| `tafslope_ctrl` | Synchronous control at 1 MHz: START and PD synchronisers, edge counters, trip synchroniser, MSB time-out, signed code accumulator with the constant K |

## Results

Every figure in the first table comes from one `.ci/run` of this cut on a clean clone with an empty HOME (commit 6825877, `make test`), which ended SIGNOFF PASS on both configurations. The core is drawn, and every bench lists it, so the transistor figures come from the extracted core (capacitance only) with the other five blocks on their schematics. The model's figures come from the real-number model on parameters that block runs of the same netlists gave at the same corner, and the flow's from the OpenROAD flow of the control logic. The corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C, high R and C) and ff (1.98 V, 85 C, low R and C).

| Figure | Limit | Extracted core | Bench and corners |
|---|---|---|---|
| Code error after an endpoint fit, 16 levels | at most 1 LSB | 0.93 LSB | convert16, tt |
| Code error after an endpoint fit, 8 levels | at most 2 LSB | 0.57 (tt), 0.71 (ss), 0.00 (ff) LSB | convert8, every corner |
| Dark code (own row) | 1 to 15 | 9 (tt), 11 (ss), 8 (ff) | convert8, every corner |
| Code of 4 Iref (own row) | at most 254 | 223 (tt), 227 (ss), 220 (ff) | convert8, every corner |
| Dark code and code of 4 Iref under mismatch (own rows) | at least 1, and at most 254 | 8 to 11, and 222 to 237, over 8 samples | ends, ss |
| Residue gain, C1 to C2 | 2 +-0.3 % | 2.0014 to 2.0041 over 60 samples | residue, 20 samples at every corner |
| Residue gain, C2 to C1 | 2 +-0.3 % | 1.9998 to 2.0023 over 60 samples | residue, 20 samples at every corner |
| Residue gain, core alone, nominal | 2 +-0.3 % | 2.0009 to 2.0031 | core_gain, every corner (core configuration) |
| Residue gain change at half the step (own row) | at most 0.001 | 0.00040 worst (tt) | residue, nominal, every corner |
| Active power at 1 MHz, photocurrent excluded | at most 60 uW (stretch 30 uW) | 28.1 uW (VDDA 16.21 uA, VDDD 0.41 uA, mid-scale) | power, tt; the logic is in d_cosim and draws nothing, and the flow estimates it at 7.48 uW (fast Liberty corner, default activity) |
| Power-down current, VDDA with IREF plus VDDD | at most 50 nA | 1.9 nA (VDDA 1.13 nA, VDDD 0.75 nA, IREF pin 0.009 nA) | powerdown, ff |
| Code shift 5 us after PD released mid-clock | at most 1 LSB | 0 LSB at every corner | wake, every corner |
| Code after x = 6, and shift of the next conversion | 255, and at most 1 LSB | 255 and 0 LSB at every corner | wake, every corner |
| Unit current within 0.1 % after PD release | 3 us (plan) | 2.81 (tt), 4.05 (ss), 2.89 (ff) us | wake, every corner |
| Code shift with VDDD 50 mV above and below VDDA (own row) | at most 1 LSB | 0 LSB | supplies, ff |
| Conveyor phase margin, zero and full-scale input | at least 45 deg | 104.2 deg worst (tt, zero input) | conveyor, every corner (conveyor and bias, with the pedestal's current into the copy node) |
| Bias start-up, PD release and supply ramp | at most 5 us | 0.66 us worst (ss) | startup, every corner (bias only) |
| DNL, model on block parameters of the same corner | at most 0.5 LSB (stretch 0.3) | 0.19 (tt), 0.21 (ss), 0.20 (ff) LSB | model, every corner |
| INL, endpoint fit, model | at most 1 LSB | 0.20 (tt), 0.21 (ss), 0.23 (ff) LSB | model, every corner |
| Missing codes, longest conversion, model | none, at most 60 cycles | none, 47 cycles at every corner | model, every corner |
| Model against transistors, 16 levels | at most 1 LSB | 1 LSB (the model codes 8.5 LSB one higher, the other fifteen levels alike) | convert16, tt |
| Logic testbench: failures, unknown outputs after reset, longest conversion | 0, 0, at most 60 cycles | 0, 0, 39 cycles | logic (RTL and model) |
| Logic flow: routing and antenna violations | 0 | 0 and 0 | flow |
| Logic flow: setup and hold slack, 5 % derate | at least 0 ns | setup 8.585 (slow) and 9.465 ns (fast), hold 0.626 (slow) and 0.155 ns (fast) | flow; slow ss 100 C 1.60 V, fast ff -40 C 1.95 V Liberty |

The sixteen-level code error is specified on the schematic. `make convert16-schematic` (outside CI, on the circuits of commit 6825877, doc/records) ran the same levels with the core on its schematic and gave 0.47 LSB, with every code equal to the model's. On the extraction only the first level (8.5 LSB) codes one lower, 16 against 17, and that moves the line of the endpoint fit enough to read 0.93 LSB. Most of either figure is the quantizer's own: the levels lie 15 LSB apart, 12.5 codes at a code gain near 5/6, so alternate levels fall half a code apart within their codes, and the noise-free model at the sixteen levels reads from 0 to 0.93 LSB as its copy gain is moved between 0.79 and 0.94 (a scan outside CI on the tt parameters of the CI run).

The drawn core passes DRC (the kit's KLayout deck and Magic's full rules) and LVS in `signoff run signoff/tafslope_core.toml`, which ends SIGNOFF PASS. It measures 242.7 um by 125.9 um (30,547 um2), with 859 fF of extracted wiring capacitance. The capacitors are a 6 by 4 array of 0.75 pF units, the eight of C1 and C2 in a common-centroid block inside a ring of dummies, with grounded shields between the C1 and C2 wiring. The reference unit's segments are interdigitated with dummies, and the followers and the input pair are ABBA rows.

![Drawn core](doc/layout_core.png)

The CI run that made these figures took 20 minutes of wall time on 8 cores and 133.7 CPU-minutes. `.ci/run` counts its cost in runs of a frozen reference deck (`tests/cases/reference`, the residue deck and schematic blocks of commit f369d4c, one mismatch sample at tt), timed beside the macro's sign-off run: 43.4 CPU-seconds a run, so this run cost 184.9 runs against a budget of 100. The budget is not met and stands in `signoff/pending` as ci-cost. On a 2-core machine half as fast as this one, the same work would take over two hours, beyond the 120-minute limit.

Figures from block benches and records run outside CI, each on the schematic of the blocks it lists:

| Figure | Result | Bench or record |
|---|---|---|
| Stage sequence, 64 steps of a conversion | no step out of order at every corner and in 20 samples at ff | drivers (`make drivers-sequence`, doc/records) |
| Codes at a 10 ns and a 5 ns maximum step | 43 and 177 both times for 40.5 and 200.5 LSB (extracted core) | `make solver-check`, doc/records |
| Dark and 4 Iref inputs under mismatch | dark 6 to 12 (tt), 8 to 13 (ss), 5 to 12 (ff); 4 Iref 212 to 230 (tt), 214 to 237 (ss), 210 to 227 (ff); 20 samples at each corner (extracted core) | `make ends-mismatch`, doc/records |
| Dark and x = 6 inputs | dark 5 to 7 (tt, ss), 3 (ff); x = 6 codes 255 at every corner (extracted core, made before the drivers, the comparator and the conveyor's copy last changed) | `make extremes`, doc/records |
| Dark input under mismatch | codes 4 to 9 over 10 samples at tt (extracted core, made before the drivers, the comparator and the conveyor's copy last changed) | `make dark-mismatch`, doc/records |
| Crossings of the ranges | every block works, no wrong driver step; comparator delay spread 2.84 ns at ss and at its low-R-and-C crossing (budget 3 ns) | `make crossings`, doc/records |
| Comparator offset sigma, followers included | 3.77 mV over 10 samples at tt (budget about 6 mV); the previous comparator gave 3.98 mV on the same draws and 6.31 mV on its own | comparator, mismatch samples |
| Comparator input noise, 10 kHz to 10 MHz | 0.41 mV rms at tt (budget 0.3 mV), an estimate from .noise | comparator_noise |
| Comparator rising delay against trip level | 2.84 ns of spread from 0 to 0.6 V at ss (budget 3 ns), 0.95 ns at tt and 1.18 ns at ff | comparator |
| Copy error after an endpoint fit | 0.011 % (tt), 0.006 % (ss), 0.014 % (ff) of full scale on the nominal devices; 0.23 to 0.52 % over 3 mismatch samples at tt (budget 0.1 %) | copy |
| Reset one-shot D | 30.2 / 41.9 / 23.3 ns at tt / ss / ff | drivers |
| Model sweep, typed-in typical parameters with 0.44 mV of comparator noise | DNL 0.43 LSB, INL 0.37 LSB, no missing code, 47 cycles at most (seed 1); DNL 0.32 to 0.43 and INL 0.27 to 0.37 LSB over seeds 1 to 3; 0.094 and 0.077 LSB without noise | `make model-sweep` (model only) |
| Logic testbench | 0 failures, 0 unknown bits after reset, 39 cycles at most | `make logic`, the `logic` bench (RTL and model) |

## Getting started

You need `signoff`, the project's sign-off command, on the PATH, with ngspice 45 (with d_cosim and `vlnggen`), Verilator, Icarus Verilog, Magic, the OpenROAD flow scripts under `/opt/orfs/flow` with OpenROAD and Yosys, the sky130A PDK in `$PDK_ROOT`, tclsh with tcllib, make and g++ (and ImageMagick for `make datasheet-plots`). `.ci/run` installs the Debian packages among these. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is listed in `signoff/pending`.

Two commands do everything on a fresh machine:

| Command | What it does |
|---|---|
| `make demo` | Builds the control logic and converts the sixteen convert16 levels on transistors at the typical corner, then prints the input, the ideal code and the code |
| `make test` | Runs the tests of the project's own measurement code, draws the core, then `signoff run signoff/tafslope_core.toml` (DRC, LVS, extraction and the core's gain) and `signoff run signoff/tafslope.toml` (every bench at every corner, on the extracted core, with the model, the logic bench, the flow and the planted faults) |

Longer runs outside CI write their summaries to `doc/records`, failures included:

| Command | Run |
|---|---|
| `make ends-mismatch` | Dark and 4 Iref inputs on transistors in 20 mismatch samples at each corner (`ENDS_SAMPLES=`); fails if a sample codes dark 0 or 4 Iref above 254 |
| `make extremes` | Dark and x = 6 inputs on transistors at every corner |
| `make dark-mismatch` | Dark input on transistors at typical, ten mismatch samples |
| `make drivers-sequence` | The drivers' stage-sequence bench at every corner and in 20 mismatch samples at ff; fails on any step out of order |
| `make solver-check` | Two levels on the whole converter at typical with the maximum step at 10 ns and at 5 ns; fails unless the codes agree |
| `make convert16-schematic` | The sixteen convert16 levels at typical with the core on its schematic, where the specification states the code error |
| `make crossings` | Each block's shortest bench at slow and cold, fast and hot at 1.62 V, and passives against transistors both ways (`benches/crossings.toml`) |
| `make layout`, `make layout-png` | The core's GDS under `build/layout`, and `doc/layout_core.png` from it |
| `make model-sweep` | The model from 0 to 4.8 Iref in steps of 1/16 LSB (or `STEP=` LSB), one conversion a step, then its DNL, INL, missing codes and longest conversion (`PARAMS=FILE` names the parameters, `tests/cases/model/typical.params` by default; the model bench steps by 1/64 LSB) |
| `make logic` | The logic testbench, as the `logic` bench runs it |
| `make flow` | The control logic through the OpenROAD flow in `build/flow`, as the `flow` bench runs it |
| `make datasheet-plots` | `doc/model_linearity.png` from the model sweeps of the last `signoff run` |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | Analog supply, 1.62 to 1.98 V |
| VDDD | supply | Logic and driver supply. It must be the same supply as VDDA, joined on the chip's grid: the drivers switch gates on VDDA, and the two pins may differ by at most 50 mV |
| VSS | ground | Common ground |
| PDIN | analog in | Photodiode cathode (anode at VSS), held near 0.45 V |
| IREF | analog in | Reference current, 0.5 uA into the pin, drawn on the chip from the analog supply |
| CLK | in | 1 MHz clock |
| RST_N | in | Asynchronous reset of the logic, active low |
| PD | in | Power-down, active high, asynchronous |
| START | in | Starts a conversion when high at a rising clock edge; held high, conversions follow one another |
| CODE[7:0] | out | Result, held until the next START |
| DONE | out | High when CODE is valid |

A conversion takes at most 47 clock cycles after START is synchronised. On the nominal devices an input codes 255 from about 4.5 Iref at ss, 4.6 Iref at tt and 4.7 Iref at ff, and in the highest-gain sample of `make ends-mismatch` from about 4.3 Iref (each by the line through the convert8 or ends codes of that run). In every mismatch sample of `make ends-mismatch` and of the ends bench, 4 Iref coded 237 or less and a dark input 5 or more.

## Code

The logic counts n0, the clock edges of the MSB ramp before its trip, and c1 to c6, the edges of each residue stage, and forms

    code = 64(n0 + 1) - 32(c1 - 1) + 16(c2 - 1) - 8(c3 - 1) + 4(c4 - 1) - 2(c5 - 1) + (c6 - 1) - 1 - K

clamped to 0 to 255, with K = 8. K takes out the 16 LSB of the pedestal and the constant delays, so that a dark input codes a few LSB above 0 at every corner.

## Verification

| Bench | What it runs | Figures |
|---|---|---|
| convert16 | Whole converter, logic in d_cosim, 16 levels at 64x = 8.5 + 15k, typical, back to back in four runs of four; then the model's block runs at the same corner and the model at the same levels, without noise | `code_error_lsb`, `model_error_lsb` |
| convert8 | Whole converter, 8 levels at 64x = 5.5 + 35k, every corner, then a dark input and 4 Iref outside the fit | `code_error_lsb`, `dark_code`, `full_scale_code` |
| ends | Whole converter, a dark input and 4 Iref, in 8 mismatch samples at ss | `dark_code`, `full_scale_code` |
| supplies | Whole converter at ff, 128.5 LSB with VDDD equal to VDDA and 50 mV above and below it | `supply_shift_lsb` |
| core_gain | The residue deck in the core's own configuration, on its extraction, nominal | `gain` each way |
| residue | Core with refmirror, comparator, drivers and bias; three sequences of two stages, which take three time-to-voltage lengths each way, with the stage 1 length before each stage 2 fitted as a second term; the nominal run repeats at half the maximum step | `gain_12`, `gain_21`, `history_21`, `gain_step_diff`, `order_errors`, the trip-a and trip-b parts of each gain, and at the shortest and longest stage the overshoots, the level after the trip-a reset, the follower offsets, `vcas_u` and the comparator delays |
| power | Whole converter, back-to-back conversions at mid-scale | `active_uw` |
| powerdown | Whole converter with PD high, dark | `idd_na` (VDDA with IREF, plus VDDD), each supply beside it |
| wake | PD raised inside a conversion and released mid-clock, START 5 us later, against a steady conversion; also an overrange and the conversion after it | `code_shift_lsb`, `overrange_code`, `overrange_shift_lsb`, `unit_settle_us`, `m1_gate_settle_us` |
| conveyor | Loop broken at M1's gate, zero and full-scale photocurrent, with the pedestal's 0.125 uA into the copy node as in the core | `phase_margin_deg` |
| startup | Bias from PD release and from a 10 us supply ramp | `settle_us` |
| logic | `rtl/tafslope_ctrl.sv` itself around the real-number model in Icarus, with the cases below, each judged against the code equation | `failures`, `reset_unknowns`, `cycles_max` |
| model | Block runs at the corner (residue deck in one pass, `benches/model_core.sp` for the capacitors, unit, pedestal, comparator delays and offset, `benches/model_copy.sp` for the copy, comparator_noise for the noise), then the model from 0 to 4.8 Iref in steps of 1/64 LSB | the 19 parameters, `dnl_lsb`, `inl_lsb`, `missing_codes`, `cycles_max` |
| flow | `flow/flow.tcl`: the stock OpenROAD flow on sky130_fd_sc_hd with CORNERS = slow fast and a 5 % derate | `drc_violations`, `antenna_violations`, setup and hold slack at each corner, `area_um2`, `power_uw` |
| unit, comparator, comparator_noise, drivers, copy, extremes, solver_check | Block benches and runs outside CI | see each deck |

The photodiode is a bench model (current source with 5 pF and 1 Gohm), the clock and inputs come through resistors with 1 ns edges, and IREF comes from a source referred to VDDA.

The logic testbench runs with `tests/cases/logic/quiet.params`, the typical parameters without noise, so that every code can be held to the equation of the Code section. A code passes if it lies no more than 0.25 LSB below the equation's value or 1.25 LSB above it, because the last residue adds between 0 and 1 LSB. The equation counts the MSB ramp from D after its edge, 21 (D - 3 td) for the six stages and 1/64 of the comparator offset, or the whole offset term when the comparator already reads tripped at the MSB enable. The bench prints `failures`, `reset_unknowns` (output bits unknown or floating in and after reset) and `cycles_max` (clock edges from the first that sees START to DONE).

| Case | Expected |
|---|---|
| Reset asserted between clock edges, then released | reset values at once, no unknown bit |
| Dark input, eight levels back to back | the equation |
| 4.8 Iref, then 6 Iref | 255 by the clamp, then 255 by the MSB time-out within 60 cycles, then a correct code |
| Offset of -60 mV and +20 mV, dark | the MSB ramp ends at its enable with -60 mV, and both codes follow the equation |
| MSB trip and stage 1 trip b 50 ps before and after a clock edge | the trip on the intended side, the equation, and codes within 1 of each other |
| START held high over four conversions, the input changed at each DONE | the equation each time, at most one conversion after START falls, then idle |
| START pulsed during a conversion | one conversion only |
| PD and RST_N inside a conversion | no DONE, the analog state held, then a correct code |

The model bench's sweep converts once at every step of 1/64 LSB from 0 to 4.8 Iref (`make model-sweep` steps by 1/16 LSB unless `STEP=` is given). With about 0.3 LSB rms of comparator noise on each transition, a code needs some 64 conversions before its count settles within 0.1 LSB of its width. `scripts/linearity.tcl` takes each code's width as its count times the step, which is the code-density method for a linear ramp, and fits the line through the first and last transitions that lie 1 LSB or more inside the sweep. A code from 1 to 254 that never occurs between the lowest and the highest code counts as missing. The sweep bench (`model/tafslope_sweep_tb.sv`) also takes `+first_lsb`, `+step_lsb` and `+last_lsb` for other levels, and `+seed` for the comparator noise (1 by default).

## Files

| Folder | Contents |
|---|---|
| `analog/` | One SPICE subcircuit per block and the top level |
| `layout/` | The Magic script that draws the core, and the generator of its picture |
| `rtl/` | The control logic and its d_cosim wrapper |
| `model/` | The real-number model, its sweep bench and the script that runs the sweep |
| `flow/` | The flow script for the control logic, its configuration and SDC |
| `benches/` | ngspice benches and the parallel converter bench |
| `scripts/` | The endpoint-fit code error, the linearity of a model sweep, the model's block parameters, parallel ngspice runs, the datasheet plot and the demo printout (Tcl) |
| `tests/` | Tests of the code error, the code shift, the linearity and the block parameters, with their cases, the logic testbench, the planted faults and the reference deck of the CI cost |
| `signoff/` | The sign-off configurations of the macro and the drawn core, their locked limits and the pending list |
| `doc/` | Datasheet, design review, design notes and records of runs outside CI |
