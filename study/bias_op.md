# cml_bias_1 operating-point study

`study/run_bias_op.py` writes this file. This run is `study/run_bias_op.py --jobs 3` on 2026-12-21 at 09:13 UTC with ngspice-45 and the PSP 103.6 models of the kit, 29 ngspice runs on 3 jobs in 88 s.

cml_bias_1 sets VBN, the tail gate of cml_buf_1. This study gives the operating point and the start-up of the bias cell at every corner, with one cml_buf_1 on VBN, on the schematics `cells/cml_bias_1.spice` and `cells/cml_buf_1.spice`. It then sets the tail current against its window, splits its change between the corners, and runs copies of the bias cell that re-centre it, the first drawing of the cell among them.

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

The replica is there because of the output resistance of the 0.13 um tail. A diode-connected mirror copies its current at VBN, while the tail node of the buffer sits 59 mV lower at the typical corner, and the tail then carries less than its share. The replica runs XMNT at the current density and gate voltage of the pair half, so its source T follows the tail node of the buffer and XMNT copies the tail at the tail's own drain voltage.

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

The driver reads the corners and the limits from `signoff/spandiff.limits.toml` and the corners measured beside them from `signoff/measured_corners.toml` (`--measured`, or an empty name for none). It runs the cells as drawn at each corner, each other corner again with one setting taken from the typical corner, and each re-centring candidate at each corner, up to `--jobs` ngspice at a time. Each run uses ngspice in batch mode and one thread, in a new folder under the system temporary directory, which is removed after a good run and kept after a failed one. The driver prints the figures of each corner and exits with status 1, naming the target, when a target is missed at a locked corner, and also when ngspice fails, reports an error or leaves out a figure. It writes this file only when every run has finished. The unit tests of the driver are in `tests/test_run_bias_op.py`.

The tails that signoff measured after extraction are read from `study/signoff_tails.toml` (`--signoff`), with the sizes of XMN1, XMN2, XMNS and XR1 in the netlists that signoff extracted. The driver scales those tails from the row of the candidates table that has the same sizes, the cell as drawn or a candidate. It stops before any run when the file is missing or does not parse, when those sizes are of no row, and when a corner at which a tail is quoted is not run, so it needs the measured file. After a signoff run, you put its tails and the sizes that it extracted in that file.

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
| Tail current (uA) | 402.0 | 391.7 | 441.9 |
| Swing (V) | 0.361 | 0.382 | 0.360 |
| Tail node of the buffer (V) | 0.4359 | 0.3074 | 0.5615 |
| Replica source T (V) | 0.4360 | 0.3064 | 0.5619 |
| T minus the tail node (mV) | 0.15 | -1.00 | 0.34 |
| VBN (V) | 0.494 | 0.499 | 0.476 |
| Bias supply current (uA) | 185.0 | 179.3 | 204.5 |
| Reference current (XMN1) (uA) | 15.00 | 15.23 | 15.90 |
| XMNS current (uA) | 44.61 | 42.94 | 49.83 |
| XMNT current (uA) | 100.53 | 97.80 | 110.50 |
| nb (V) | 0.461 | 0.502 | 0.428 |
| TR (V) | 0.435 | 0.307 | 0.560 |
| Vdsat of XMNS (V) | 0.207 | 0.273 | 0.174 |
| Drop across XR1 (V) | 0.0995 | 0.1131 | 0.0945 |
| XR1 (Ohm) | 6638 | 7424 | 5943 |
| gm/Id of XMP2 (1/V) | 16.4 | 13.1 | 19.0 |
| Start-up time (ns) | 102.6 | 116.7 | 92.4 |

The ratio of the tail current to that of typ_1p20V_25C is 0.974 at slow_1p08V_125C and 1.099 at fast_1p32V_m40C. The ratio target applies at slow_1p08V_125C.

Every corner meets every target.

## Tail margins

The tail window is 340 to 460 uA (the buf_tail row). The table gives the schematic tail of the cell as drawn at each corner and its margin to the nearer limit, in uA and in percent of that limit.

| Corner | Specification | Tail (uA) | Nearer limit (uA) | Margin (uA) | Margin (% of the limit) |
|---|---|---|---|---|---|
| typ_1p20V_25C | locked | 402.0 | 460 | 58.0 | 12.6 |
| slow_1p08V_125C | locked | 391.7 | 340 | 51.7 | 15.2 |
| fast_1p32V_m40C | measured only | 441.9 | 460 | 18.1 | 3.9 |

The tails in the second table are signoff's, measured on the extracted netlists, quoted here from `study/signoff_tails.toml` and not run by this study. They are of the cell as drawn and come from the scratch signoff run of make measured on 2026-12-21 that ended at 09:01 UTC, on the cells of commit 205286c. Their rows are these, each with its window as the limits file or the project's configuration gives it:

| Row | Tail of | Window (uA) |
|---|---|---|
| buf_tail | one cml_buf_1 on one cml_bias_1, as in this deck | 340 to 460 |
| bias_tail | each of four cml_buf_1 on one cml_bias_1 | 340 to 460 |
| converter_row_tail | the buffer of cml_converter_row, fed from the bias end | 340 to 460 |
| row_far_tail | the buffer at the far end of cml_row, fed from the bias end | 340 to 460 |

| Row | Corner | Tail after extraction (uA) | Nearer limit (uA) | Margin (uA) | Margin (% of the limit) |
|---|---|---|---|---|---|
| buf_tail | typ_1p20V_25C | 401.3 | 460 | 58.7 | 12.8 |
| buf_tail | slow_1p08V_125C | 389.9 | 340 | 49.9 | 14.7 |
| buf_tail | fast_1p32V_m40C | 441.4 | 460 | 18.6 | 4.0 |
| bias_tail | fast_1p32V_m40C | 441.9 | 460 | 18.1 | 3.9 |
| converter_row_tail | slow_1p08V_125C | 359.1 | 340 | 19.1 | 5.6 |
| row_far_tail | slow_1p08V_125C | 377.3 | 340 | 37.3 | 11.0 |

## What moves the tail

The reference current is the drop across XR1 divided by its resistance, and that drop is the difference between the gate-source voltages of XMP1 and XMP2. XMP2 works in moderate inversion (gm/Id 16.4 /V at typ_1p20V_25C, 13.1 /V at slow_1p08V_125C and 19.0 /V at fast_1p32V_m40C). In weak inversion the difference would follow absolute temperature. The table gives each change from the typical corner in percent.

| From typ_1p20V_25C to | Absolute temperature (%) | Drop across XR1 (%) | XR1 (%) | Reference current (%) | Tail current (%) |
|---|---|---|---|---|---|
| slow_1p08V_125C | +33.5 | +13.6 | +11.8 | +1.6 | -2.6 |
| fast_1p32V_m40C | -21.8 | -5.1 | -10.5 | +6.0 | +9.9 |

The next table splits the change of the tail along the copy from XMN1 to the tail.

| Current ratio | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C | Change at slow_1p08V_125C | Change at fast_1p32V_m40C |
|---|---|---|---|---|---|
| XMNS against XMN1 (mirror of nb) | 2.975 | 2.819 | 3.135 | -5.2 % | +5.4 % |
| XMNT against XMNS (XMNP against XMNQ) | 2.253 | 2.277 | 2.217 | +1.1 % | -1.6 % |
| Buffer tail against XMNT | 3.999 | 4.005 | 3.999 | +0.2 % | -0.0 % |
| Reference current (uA) | 15.00 | 15.23 | 15.90 | +1.6 % | +6.0 % |
| Tail current (uA) | 402.0 | 391.7 | 441.9 | -2.6 % | +9.9 % |

XMNS has its drain at TR (0.435 V at typ_1p20V_25C, 0.307 V at slow_1p08V_125C and 0.560 V at fast_1p32V_m40C), while XMN1 has its drain at nb (0.461 V, 0.502 V and 0.428 V), so the Vds of the two devices of the nb mirror part as the corners move TR.

Each other corner is run again with one of its settings taken from the typical corner and the rest held. The effect of that setting at the corner is the corner's own tail less the tail of that run. The resistor section sets every rppd of the deck, and the reference current shows what it does through XR1. The effects do not add up exactly to the change from the typical corner, because each setting acts on the others. VDD moves TR with it, since the inputs of the buffer and so its tail node follow VDD.

| Run | slow_1p08V_125C tail (uA) | slow_1p08V_125C effect (uA) | slow_1p08V_125C reference (uA) | fast_1p32V_m40C tail (uA) | fast_1p32V_m40C effect (uA) | fast_1p32V_m40C reference (uA) |
|---|---|---|---|---|---|---|
| The corner as it is | 391.7 |  |  | 441.9 |  |  |
| Resistor section set to that of typ_1p20V_25C | 440.4 | -48.7 | 17.37 | 386.3 | +55.6 | 13.70 |
| VDD set to that of typ_1p20V_25C | 425.0 | -33.3 | 15.94 | 406.3 | +35.6 | 15.13 |
| Temperature set to that of typ_1p20V_25C | 306.6 | +85.2 | 11.98 | 514.9 | -73.0 | 18.59 |
| MOS section set to that of typ_1p20V_25C | 409.3 | -17.6 | 15.58 | 420.9 | +21.0 | 15.37 |
| Sum of the four effects |  | -14.4 |  |  | +39.1 |  |
| Change from typ_1p20V_25C |  | -10.3 |  |  | +39.8 |  |

Largest first, the effects at slow_1p08V_125C are temperature (+85.2 uA), resistor section (-48.7 uA), VDD (-33.3 uA) and MOS section (-17.6 uA). Largest first, the effects at fast_1p32V_m40C are temperature (-73.0 uA), resistor section (+55.6 uA), VDD (+35.6 uA) and MOS section (+21.0 uA).

## Re-centring candidates

The goal is every tail at most 450.8 uA, 2 % inside the upper limit, and at least 340 uA, with the swing in its window, the start-up within 1000 ns and XMNS in saturation at every corner. Each candidate is a copy of the bias cell with the edits given, written into its run folder, and runs at every corner in this deck. The first drawing is the cell before its nb mirror was lengthened. A plain scale of every current, such as a longer XR1, moves every corner alike. The nb mirror rows set XMN1, XMN2 and XMNS to one length, and XR1 to a length that holds the typical tail near that of the first drawing. A longer mirror keeps closer to its ratio as TR moves, and needs more Vds to stay in saturation. The loads of the buffer are rppd and follow the resistor section as XR1 does, so a tail that follows XR1 holds the swing, and a row that narrows the spread of the tail widens that of the swing. The swing spreads over 13 mV across the corners in the first drawing and over 21 mV in the cell as drawn.

The signoff tails cannot be run on a copy, as the extracted netlists hold one drawing of the cell. Each is scaled by the candidate's schematic tail over that of the cell as drawn at its corner, the drawing that signoff extracted, which assumes that the drop along a row takes the same share of the tail. The spread is the greatest tail less the least over the corners.

| Candidate | Edits | typ_1p20V_25C tail (uA) | typ_1p20V_25C swing (V) | typ_1p20V_25C start-up (ns) | slow_1p08V_125C tail (uA) | slow_1p08V_125C swing (V) | slow_1p08V_125C start-up (ns) | fast_1p32V_m40C tail (uA) | fast_1p32V_m40C swing (V) | fast_1p32V_m40C start-up (ns) | Spread (uA) | Spread (% of typical) | Greatest signoff tail, scaled (uA) | Least signoff tail, scaled (uA) | Least Vds/Vdsat of XMNS | Goal |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| as drawn | none | 402.0 | 0.361 | 103 | 391.7 | 0.382 | 117 | 441.9 | 0.360 | 92 | 50.1 | 12.5 | 441.9 | 359.1 | 1.12 | met |
| first drawing | XMN1 l 0.5 um; XMN2 l 0.5 um; XMNS l 0.5 um; XR1 l 13.5 um | 399.9 | 0.359 | 102 | 377.2 | 0.369 | 115 | 456.2 | 0.372 | 93 | 79.1 | 19.8 | 456.2 | 345.8 | 1.43 | tail at fast_1p32V_m40C 456.2 uA is above 450.8; buf_tail at fast_1p32V_m40C 455.7 uA is above 450.8; bias_tail at fast_1p32V_m40C 456.2 uA is above 450.8 |
| XR1 longer | XR1 l 12.95 um | 396.1 | 0.356 | 103 | 386.2 | 0.377 | 117 | 435.3 | 0.355 | 93 | 49.1 | 12.4 | 435.3 | 354.0 | 1.14 | met |
| XR1 twice as wide | XR1 w 1 um, l 25.6 um | 401.5 | 0.360 | 103 | 390.2 | 0.380 | 117 | 442.4 | 0.361 | 92 | 52.2 | 13.0 | 442.5 | 357.7 | 1.12 | met |
| nb mirror at 0.8 um | XMN1 l 0.8 um; XMN2 l 0.8 um; XMNS l 0.8 um; XR1 l 13.1 um | 398.2 | 0.357 | 102 | 384.5 | 0.375 | 116 | 443.0 | 0.361 | 93 | 58.5 | 14.7 | 443.0 | 352.5 | 1.23 | met |
| nb mirror at 1.5 um | XMN1 l 1.5 um; XMN2 l 1.5 um; XMNS l 1.5 um; XR1 l 12.5 um | 401.2 | 0.360 | 106 | 394.3 | 0.384 | 121 | 431.7 | 0.352 | 93 | 37.3 | 9.3 | 431.7 | 361.5 | 0.96 | XMNS in triode at slow_1p08V_125C (Vds 0.305 V, Vdsat 0.317 V) |
| nb mirror at 2 um | XMN1 l 2 um; XMN2 l 2 um; XMNS l 2 um; XR1 l 12.3 um | 401.4 | 0.360 | 109 | 392.1 | 0.382 | 126 | 426.2 | 0.348 | 94 | 34.1 | 8.5 | 426.2 | 359.4 | 0.86 | XMNS in triode at slow_1p08V_125C (Vds 0.306 V, Vdsat 0.355 V) |

Read from the table, the rows that meet every goal are, narrowest spread first, XR1 longer, the cell as drawn, XR1 twice as wide and nb mirror at 0.8 um.

The cell is drawn with the nb mirror (XMN1, XMN2 and XMNS) at 1 um and XR1 at 12.8 um. Its greatest tail is 441.9 uA (fast_1p32V_m40C), 8.9 uA under the goal of 450.8 uA, where that of the first drawing is 456.2 uA (fast_1p32V_m40C), 5.4 uA over the goal, and its spread over the corners is 50.1 uA against 79.1 uA for the first drawing. Its signoff tails run from 359.1 uA (converter_row_tail at slow_1p08V_125C), 19.1 uA above the lower limit, to 441.9 uA (bias_tail at fast_1p32V_m40C), 18.1 uA below the upper limit. XMNS is in saturation at every corner, with its least Vds/Vdsat 1.12 at slow_1p08V_125C. The cell as drawn meets every goal of the re-centring.

The XR1 longer candidate narrows the spread to 49.1 uA and meets every goal, with its signoff tails from 354.0 to 435.3 uA. The nb mirror at 1.5 um candidate narrows the spread to 37.3 uA and misses the goal (XMNS in triode at slow_1p08V_125C). The nb mirror at 2 um candidate narrows the spread to 34.1 uA and misses the goal (XMNS in triode at slow_1p08V_125C). The XR1 twice as wide and nb mirror at 0.8 um candidates meet every goal with a wider spread.
