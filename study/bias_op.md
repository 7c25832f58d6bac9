# cml_bias_1 operating-point study

`study/run_bias_op.py` writes this file. This run is `study/run_bias_op.py --jobs 3` on 2026-12-21 at 08:14 UTC with ngspice-45 and the PSP 103.6 models of the kit, 29 ngspice runs on 3 jobs in 138 s.

cml_bias_1 sets VBN, the tail gate of cml_buf_1. This study gives the operating point and the start-up of the bias cell at every corner, with one cml_buf_1 on VBN, on the schematics `cells/cml_bias_1.spice` and `cells/cml_buf_1.spice`. It then sets the tail current against its window, splits its change between the corners, and runs copies of the bias cell that re-centre it.

## Design

| Group | Instances | Function |
|---|---|---|
| Reference | XMP1, XMP2, XR1, XMN1, XMN2 | beta multiplier that sets nb and pg, with the rppd XR1 in the source of XMP2 |
| Start-up | XMS1, XMS2, XMS3 | XMS2, a long PMOS diode, pulls x up, XMS1 pulls pg down while x is high, and XMS3 pulls x low once nb is up |
| Replica | XMPH, XRL, XMNP, XMNT | one pair half (XMNP, its gate h held high by XMPH, its drain D on the rppd XRL) on a tail of 7 of the 28 tail fingers of the buffer (XMNT, gate VBN) |
| Reference branch | XMNQ, XMNS | half the width of XMNP on D, on a mirror of nb (XMNS) |
| Amplifier | XMPT, XMPA, XMPB, XMNA, XMNB | PMOS-input stage, its tail fed from pg, that drives VBN until T equals TR |
| Decoupling | XMCD | MOS capacitor on VBN |

When T equals TR, XMNP and XMNQ see the same gate, drain and source voltages, and XMNP carries the current of XMNQ, which is that of XMNS, in the ratio of their widths. XMNT carries the current of XMNP, and the tail of the buffer, four times as wide with the same finger width and length, carries four times as much.

The replica is there because of the output resistance of the 0.13 um tail. A diode-connected mirror copies its current at VBN, while the tail node of the buffer sits 57 mV lower at the typical corner, and the tail then carries less than its share. The replica runs XMNT at the current density and gate voltage of the pair half, so its source T follows the tail node of the buffer and XMNT copies the tail at the tail's own drain voltage.

## Testbench

`study/bias_op.sp` holds one cml_bias_1 (XBIAS) and one cml_buf_1 (XDUT) on VBN. A is at VDD and A_N 0.38 V below it, and both inputs follow VDD. The buffer has a ground of its own, whose 0 V source carries the tail current, and the bias cell has a VDD lead of its own. The deck includes a copy of cml_bias_1 in which the sources of XMN1, XMNS and XMNT are on ports of their own, so 0 V sources carry their currents without device-current probes. The copy is written into the run folder and the cell file is not changed. The swing is V(Y) minus V(Y_N), which is what each output swings between the two states of the buffer.

The operating point is taken with VDD held at the corner's supply. A transient then ramps VDD from 0 in 100 ns and runs for 2000 ns, and the start-up time runs from the start of the ramp to the point where the tail current first reaches 90 % of its operating-point value.

| Corner | MOS section | Resistor section | VDD (V) | Temperature (C) | Specification |
|---|---|---|---|---|---|
| typ_1p20V_25C | mos_tt | res_typ | 1.20 | 25 | locked |
| slow_1p08V_125C | mos_ss | res_wcs | 1.08 | 125 | locked |
| fast_1p32V_m40C | mos_ff | res_bcs | 1.32 | -40 | measured only |

typ_1p20V_25C and slow_1p08V_125C are the corners of the locked specification, and fast_1p32V_m40C is measured beside them only. A target missed at a corner that is measured only is reported and does not set the exit status.

## Running the study

You run the study from the top of the work tree, with `PDK_ROOT` set to the folder that holds `ihp-sg13g2`.

```
study/run_bias_op.py --jobs 3
```

The driver reads the corners and the limits from `signoff/spandiff.limits.toml` and the corners measured beside them from `signoff/measured_corners.toml` (`--measured`, or an empty name for none). It runs the cells as drawn at each corner, each other corner again with one setting taken from the typical corner, and each re-centring candidate at each corner, up to `--jobs` ngspice at a time. Each run uses ngspice in batch mode and one thread, in a new folder under the system temporary directory, which is removed after a good run and kept after a failed one. The driver prints the figures of each corner and exits with status 1, naming the target, when a target is missed at a locked corner, and also when ngspice fails, reports an error or leaves out a figure. It also stops when a corner at which signoff's tails are quoted is not run, so it needs the measured file. It writes this file only when every run has finished. The unit tests of the driver are in `tests/test_run_bias_op.py`.

## Targets

| Target | Limit | Source |
|---|---|---|
| Tail current at every corner | 340 to 460 uA | the buf_tail row of the limits file |
| Swing at every corner | 0.34 to 0.46 V | the buf_swing row of the limits file |
| Swing at the typical corner | 0.35 to 0.39 V | near 0.36 V (spandiff architecture, Cells of the first release) |
| Slow-to-typical ratio of the tail current | at most 1.12 | spandiff architecture, Cells of the first release |
| T against the tail node of the buffer | within 5 mV | the replica held at the tail's drain voltage (spandiff architecture, Cells of the first release) |
| Start-up time | at most 1000 ns | the bias_startup row of the limits file |

## Results

| Figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| Tail current (uA) | 399.9 | 377.2 | 456.2 |
| Swing (V) | 0.359 | 0.369 | 0.372 |
| Tail node of the buffer (V) | 0.4366 | 0.3133 | 0.5570 |
| Replica source T (V) | 0.4368 | 0.3125 | 0.5574 |
| T minus the tail node (mV) | 0.16 | -0.80 | 0.32 |
| VBN (V) | 0.494 | 0.496 | 0.478 |
| Bias supply current (uA) | 184.2 | 173.3 | 210.8 |
| Reference current (XMN1) (uA) | 14.72 | 14.69 | 15.92 |
| XMNS current (uA) | 44.33 | 41.27 | 51.42 |
| XMNT current (uA) | 100.00 | 94.19 | 114.09 |
| nb (V) | 0.429 | 0.445 | 0.407 |
| TR (V) | 0.436 | 0.313 | 0.556 |
| Vdsat of XMNS (V) | 0.171 | 0.219 | 0.146 |
| Drop across XR1 (V) | 0.1030 | 0.1149 | 0.0997 |
| XR1 (Ohm) | 6993 | 7823 | 6260 |
| gm/Id of XMP2 (1/V) | 16.5 | 13.3 | 19.0 |
| Start-up time (ns) | 102.3 | 114.6 | 93.4 |

The ratio of the tail current to that of typ_1p20V_25C is 0.943 at slow_1p08V_125C and 1.141 at fast_1p32V_m40C. The ratio target applies at slow_1p08V_125C.

Every corner meets every target.

## Tail margins

The tail window is 340 to 460 uA (the buf_tail row). The table gives the schematic tail of this study at each corner and its margin to the nearer limit, in uA and in percent of that limit.

| Corner | Specification | Tail (uA) | Nearer limit (uA) | Margin (uA) | Margin (% of the limit) |
|---|---|---|---|---|---|
| typ_1p20V_25C | locked | 399.9 | 340 | 59.9 | 17.6 |
| slow_1p08V_125C | locked | 377.2 | 340 | 37.2 | 10.9 |
| fast_1p32V_m40C | measured only | 456.2 | 460 | 3.8 | 0.8 |

The tails in the second table are signoff's, measured on the extracted netlists and quoted here, not run by this study. Their rows are these, each with its window as the limits file or the project's configuration gives it:

| Row | Tail of | Window (uA) |
|---|---|---|
| buf_tail | one cml_buf_1 on one cml_bias_1, as in this deck | 340 to 460 |
| bias_tail | each of four cml_buf_1 on one cml_bias_1 | 340 to 460 |
| converter_row_tail | the buffer of cml_converter_row, fed from the bias end | 340 to 460 |
| row_far_tail | the buffer at the far end of cml_row, fed from the bias end | 340 to 460 |

| Row | Corner | Tail after extraction (uA) | Nearer limit (uA) | Margin (uA) | Margin (% of the limit) |
|---|---|---|---|---|---|
| buf_tail | typ_1p20V_25C | 399.2 | 340 | 59.2 | 17.4 |
| buf_tail | slow_1p08V_125C | 375.5 | 340 | 35.5 | 10.4 |
| buf_tail | fast_1p32V_m40C | 455.8 | 460 | 4.2 | 0.9 |
| bias_tail | fast_1p32V_m40C | 456.2 | 460 | 3.8 | 0.8 |
| converter_row_tail | slow_1p08V_125C | 345.5 | 340 | 5.5 | 1.6 |
| row_far_tail | slow_1p08V_125C | 364.9 | 340 | 24.9 | 7.3 |

## What moves the tail

The reference current is the drop across XR1 divided by its resistance, and that drop is the difference between the gate-source voltages of XMP1 and XMP2. XMP2 works in moderate inversion (gm/Id 16.5 /V at typ_1p20V_25C, 13.3 /V at slow_1p08V_125C and 19.0 /V at fast_1p32V_m40C). In weak inversion the difference would follow absolute temperature. The table gives each change from the typical corner in percent.

| From typ_1p20V_25C to | Absolute temperature (%) | Drop across XR1 (%) | XR1 (%) | Reference current (%) | Tail current (%) |
|---|---|---|---|---|---|
| slow_1p08V_125C | +33.5 | +11.6 | +11.9 | -0.2 | -5.7 |
| fast_1p32V_m40C | -21.8 | -3.2 | -10.5 | +8.1 | +14.1 |

The next table splits the change of the tail along the copy from XMN1 to the tail.

| Current ratio | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C | Change at slow_1p08V_125C | Change at fast_1p32V_m40C |
|---|---|---|---|---|---|
| XMNS against XMN1 (mirror of nb) | 3.011 | 2.810 | 3.230 | -6.7 % | +7.3 % |
| XMNT against XMNS (XMNP against XMNQ) | 2.256 | 2.282 | 2.219 | +1.2 % | -1.6 % |
| Buffer tail against XMNT | 3.999 | 4.004 | 3.999 | +0.1 % | -0.0 % |
| Reference current (uA) | 14.72 | 14.69 | 15.92 | -0.2 % | +8.1 % |
| Tail current (uA) | 399.9 | 377.2 | 456.2 | -5.7 % | +14.1 % |

XMNS has its drain at TR (0.436 V at typ_1p20V_25C, 0.313 V at slow_1p08V_125C and 0.556 V at fast_1p32V_m40C), while XMN1 has its drain at nb (0.429 V, 0.445 V and 0.407 V), so the Vds of the two devices of the nb mirror part as the corners move TR.

Each other corner is run again with one of its settings taken from the typical corner and the rest held. The effect of that setting at the corner is the corner's own tail less the tail of that run. The resistor section sets every rppd of the deck, and the reference current shows what it does through XR1. The effects do not add up exactly to the change from the typical corner, because each setting acts on the others. VDD moves TR with it, since the inputs of the buffer and so its tail node follow VDD.

| Run | slow_1p08V_125C tail (uA) | slow_1p08V_125C effect (uA) | slow_1p08V_125C reference (uA) | fast_1p32V_m40C tail (uA) | fast_1p32V_m40C effect (uA) | fast_1p32V_m40C reference (uA) |
|---|---|---|---|---|---|---|
| The corner as it is | 377.2 |  |  | 456.2 |  |  |
| Resistor section set to that of typ_1p20V_25C | 422.3 | -45.1 | 16.67 | 403.8 | +52.4 | 13.85 |
| VDD set to that of typ_1p20V_25C | 419.9 | -42.7 | 15.59 | 408.9 | +47.4 | 14.95 |
| Temperature set to that of typ_1p20V_25C | 287.5 | +89.6 | 11.39 | 534.6 | -78.3 | 18.66 |
| MOS section set to that of typ_1p20V_25C | 405.9 | -28.7 | 15.28 | 422.9 | +33.3 | 15.17 |
| Sum of the four effects |  | -26.9 |  |  | +54.8 |  |
| Change from typ_1p20V_25C |  | -22.8 |  |  | +56.3 |  |

Largest first, the effects at slow_1p08V_125C are temperature (+89.6 uA), resistor section (-45.1 uA), VDD (-42.7 uA) and MOS section (-28.7 uA). Largest first, the effects at fast_1p32V_m40C are temperature (-78.3 uA), resistor section (+52.4 uA), VDD (+47.4 uA) and MOS section (+33.3 uA).

## Re-centring candidates

The goal is every tail at most 450.8 uA, 2 % inside the upper limit, and at least 340 uA, with the swing in its window, the start-up within 1000 ns and XMNS in saturation at every corner. Each candidate is a copy of the bias cell with the edits given, written into its run folder, and runs at every corner in this deck. A plain scale of every current, such as a longer XR1, moves every corner alike. The candidates that lengthen XMN1, XMN2 and XMNS keep the nb mirror closer to its ratio as TR moves, and shorten XR1 to bring the typical tail back. The loads of the buffer are rppd and follow the resistor section as XR1 does, so the drawn tail holds the swing within a few mV over the corners, and a candidate that narrows the spread of the tail widens that of the swing.

The signoff tails cannot be run on a copy, as the extracted netlists hold the drawn cell. Each is scaled by the candidate's schematic tail over the drawn one at its corner, which assumes that the drop along a row takes the same share of the tail. The spread is the greatest tail less the least over the corners.

| Candidate | Edits | typ_1p20V_25C tail (uA) | typ_1p20V_25C swing (V) | typ_1p20V_25C start-up (ns) | slow_1p08V_125C tail (uA) | slow_1p08V_125C swing (V) | slow_1p08V_125C start-up (ns) | fast_1p32V_m40C tail (uA) | fast_1p32V_m40C swing (V) | fast_1p32V_m40C start-up (ns) | Spread (uA) | Spread (% of typical) | Greatest signoff tail, scaled (uA) | Least signoff tail, scaled (uA) | Least Vds/Vdsat of XMNS | Goal |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| as drawn | none | 399.9 | 0.359 | 102 | 377.2 | 0.369 | 115 | 456.2 | 0.372 | 93 | 79.1 | 19.8 | 456.2 | 345.5 | 1.43 | tail at fast_1p32V_m40C 456.2 uA is above 450.8; buf_tail at fast_1p32V_m40C 455.8 uA is above 450.8; bias_tail at fast_1p32V_m40C 456.2 uA is above 450.8 |
| XR1 longer | XR1 l 13.65 um | 394.7 | 0.354 | 103 | 372.3 | 0.364 | 115 | 450.3 | 0.367 | 93 | 77.9 | 19.7 | 450.3 | 341.1 | 1.45 | met |
| XR1 twice as wide | XR1 w 1 um, l 27 um | 399.1 | 0.358 | 102 | 375.6 | 0.367 | 115 | 456.4 | 0.372 | 93 | 80.8 | 20.2 | 456.4 | 344.1 | 1.44 | tail at fast_1p32V_m40C 456.4 uA is above 450.8; buf_tail at fast_1p32V_m40C 456.0 uA is above 450.8; bias_tail at fast_1p32V_m40C 456.4 uA is above 450.8 |
| nb mirror at 0.8 um | XMN1 l 0.8 um; XMN2 l 0.8 um; XMNS l 0.8 um; XR1 l 13.1 um | 398.2 | 0.357 | 102 | 384.5 | 0.375 | 116 | 443.0 | 0.361 | 93 | 58.5 | 14.7 | 443.0 | 352.2 | 1.23 | met |
| nb mirror at 1 um | XMN1 l 1 um; XMN2 l 1 um; XMNS l 1 um; XR1 l 12.8 um | 402.0 | 0.361 | 103 | 391.7 | 0.382 | 117 | 441.9 | 0.360 | 92 | 50.1 | 12.5 | 441.9 | 358.8 | 1.12 | met |
| nb mirror at 1.5 um | XMN1 l 1.5 um; XMN2 l 1.5 um; XMNS l 1.5 um; XR1 l 12.5 um | 401.2 | 0.360 | 106 | 394.3 | 0.384 | 121 | 431.7 | 0.352 | 93 | 37.3 | 9.3 | 431.7 | 361.2 | 0.96 | XMNS in triode at slow_1p08V_125C (Vds 0.305 V, Vdsat 0.317 V) |
| nb mirror at 2 um | XMN1 l 2 um; XMN2 l 2 um; XMNS l 2 um; XR1 l 12.3 um | 401.4 | 0.360 | 109 | 392.1 | 0.382 | 126 | 426.2 | 0.348 | 94 | 34.1 | 8.5 | 426.2 | 359.2 | 0.86 | XMNS in triode at slow_1p08V_125C (Vds 0.306 V, Vdsat 0.355 V) |

Read from the table, the candidates that meet every goal are, narrowest spread first, nb mirror at 1 um, nb mirror at 0.8 um and XR1 longer.
