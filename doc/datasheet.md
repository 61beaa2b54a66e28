# tafslope datasheet

tafslope is an 8-bit current-input analog-to-digital converter for the photodiode channel of a wearable heart-rate and SpO2 chip on SKY130 at 1.8 V. It converts a photocurrent of 0 to 4 times a 0.5 uA reference current in at most 47 cycles of a 1 MHz clock, and draws a few nanoamperes in power-down, so you can wake it for each LED pulse and let it sleep in between. The ports and the code equation are in the [README](../README.md).

Each figure below names the run that made it and the netlist it ran on. "Extracted" means the drawn core extracted with its capacitances and the other five blocks on their schematics, "model" means the real-number model on parameters from block runs at the same corner, and "flow" means the control logic through the OpenROAD flow. Unless a row says otherwise the figures come from one `.ci/run` of the committed design on a clean clone (commit 6825877; SIGNOFF PASS on both configurations). The corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C, high R and C) and ff (1.98 V, 85 C, low R and C).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD (one supply, at most 50 mV apart) | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| IREF, drawn from the analog supply | | 0.5 | | uA |
| Clock | | 1 | | MHz |
| Photocurrent | 0 | | 2 (4 IREF) | uA |
| Photodiode capacitance | | 5 | | pF |

## Characteristics

| Parameter | tt | ss | ff | Unit | Source |
|---|---|---|---|---|---|
| Resolution | 8 | 8 | 8 | bit | |
| Input LSB (IREF/64) | 7.81 | 7.81 | 7.81 | nA | |
| Gain of the photocurrent copy | 0.8331 | 0.8326 | 0.8334 | | model bench's block runs, schematic conveyor |
| Code of a dark input | 9 | 11 | 8 | | convert8, extracted |
| Code of 4 IREF | 223 | 227 | 220 | | convert8, extracted |
| Code of a dark input, 20 mismatch samples | 6 to 12 | 8 to 13 | 5 to 12 | | `make ends-mismatch` (outside CI), extracted; CI's ends bench read 8 to 11 over 8 samples at ss |
| Code of 4 IREF, 20 mismatch samples | 212 to 230 | 214 to 237 | 210 to 227 | | `make ends-mismatch` (outside CI), extracted; CI's ends bench read 222 to 237 over 8 samples at ss |
| Input above which the code is 255 | 4.6 | 4.5 | 4.7 | IREF | convert8, extracted, by the line through its codes; about 4.3 in the highest-gain sample of `make ends-mismatch` |
| DNL, largest | 0.19 | 0.21 | 0.20 | LSB | model, 19,661 conversions from 0 to 4.8 IREF |
| INL, largest, endpoint fit | 0.20 | 0.21 | 0.23 | LSB | model |
| Missing codes | 0 | 0 | 0 | | model |
| Code error after an endpoint fit, 8 levels | 0.57 | 0.71 | 0.00 | LSB | convert8, extracted |
| Code error after an endpoint fit, 16 levels | 0.93 | | | LSB | convert16, extracted, and 0.47 on the schematic (`make convert16-schematic`, outside CI); mostly quantization, see the README |
| Model against transistors, 16 levels | 1 | | | LSB | convert16, extracted and model |
| Residue gain C1 to C2, 20 mismatch samples | 2.0020 to 2.0030 | 2.0014 to 2.0025 | 2.0028 to 2.0041 | | residue, extracted |
| Residue gain C2 to C1, 20 mismatch samples | 2.0005 to 2.0016 | 1.9998 to 2.0013 | 2.0009 to 2.0023 | | residue, extracted |
| Comparator input noise, 10 kHz to 10 MHz | 0.41 | 0.35 | 0.47 | mV rms | `.noise` estimate in the model bench, schematic comparator |
| Comparator delay, trip at 0 V and at 0.75 V | 45.5, 46.5 | 56.2, 59.3 | 35.4, 36.8 | ns | model bench, from the capacitors' crossing |
| Longest conversion | 47 | 47 | 47 | cycles | model; the logic bench gives 39 |
| Active power, mid-scale, photocurrent excluded | 28.1 | | | uW | power, extracted (VDDA 16.21 uA, VDDD 0.41 uA) |
| Control logic power | 7.48 | | | uW | flow, fast Liberty corner (ff, -40 C, 1.95 V), the flow's default switching activity |
| Power-down current, VDDA with IREF plus VDDD | | | 1.9 | nA | powerdown, extracted |
| Code shift of a conversion 5 us after PD release | 0 | 0 | 0 | LSB | wake, extracted |
| Code shift with VDDD 50 mV above and below VDDA | | | 0 | LSB | supplies, extracted |
| Conveyor phase margin, zero input | 104.2 | 104.5 | 104.3 | deg | conveyor, schematic |
| Bias start-up, the later of PD release and a supply ramp | 0.55 | 0.66 | 0.47 | us | startup, schematic |

## Linearity

The model's DNL and INL at the three corners, on the block parameters of each corner (model bench of the same CI run, drawn by `make datasheet-plots`):

![DNL and INL of the model](model_linearity.png)

Most of what you see is the comparator's noise, about 0.3 LSB rms on every transition, which the sweep averages over some 64 conversions a code. With the noise set to zero, the same sweep on the tt parameters reads 0.05 LSB of DNL and 0.09 LSB of INL (`make model-sweep STEP=0.015625` on a copy of the tt parameters with `noise_v = 0`, run outside CI).

## Area

| Part | Area | Source |
|---|---|---|
| Drawn core (capacitors, reference unit, steering, followers, comparator pair) | 30,547 um2 (242.7 um by 125.9 um) | layout/tafslope_core.tcl, DRC and LVS clean |
| Control logic, standard cells | 3,500 um2 of cells, 8,040 um2 of die at 40 % utilisation | flow |
| Other analog blocks (conveyor, reference mirror, comparator, bias, drivers) | not drawn yet | |

![Drawn core](layout_core.png)

## Using the converter

A photocurrent of 0 to 4 IREF codes from about 9 to about 223 at tt. The copy gain of 5/6 makes one code about 9.4 nA, and the codes above 4 IREF leave the untrimmed gain room for its mismatch spread, so 4 IREF coded 237 or less in every mismatch sample run. Above about 4.3 IREF a part may code 255, so keep the photocurrent at 4 IREF or below.

Hold RST_N low for at least one clock after power-up, then raise START for one clock edge or more. CODE is valid from the rising edge of DONE until the next conversion ends, and DONE falls when the next conversion takes its sample, so you can read CODE on any clock edge in between. With START held high the conversions follow one another. Raise PD to stop a conversion and cut every bias; after PD falls, give the converter 5 us before the next START. VDDA and VDDD must come from one supply, because the drivers switch gates on VDDA.

## What is not yet met

`signoff/pending` lists every figure not met, with its reason. On this design: the comparator's input noise and the copy's linearity under mismatch are over the plan's budgets, and the comparator's delay at ss still spreads 0.13 ns more than the plan allows between 0 and 0.75 V in the model bench's block runs.
