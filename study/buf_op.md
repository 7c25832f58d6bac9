# cml_buf_1 operating-point study

`study/run_buf_op.py` writes this file. This run is `study/run_buf_op.py --jobs 3` on 2026-12-21 at 09:13 UTC with ngspice-45 and the PSP 103.6 models of the kit, 27 ngspice runs on 3 jobs in 3 s.

cml_buf_1 is an NMOS differential pair (XM1 and XM2) with rppd loads to VDD and an NMOS tail (XM3) whose gate is VBN, which cml_bias_1 sets. This study gives the DC operating point of the buffer at every corner, with the bias cell feeding VBN, on the schematic `cells/cml_buf_1.spice`, which is also the LVS reference. The logic is Y = A, so when A is high XM1 conducts and pulls Y_N low. The cml_bias_1 operating-point study covers the bias cell, and what moves the tail current between the corners.

## Sizes

| Instance | Device | Nets | w (um) | l (um) | ng | Finger (um) |
|---|---|---|---|---|---|---|
| XM1 | sg13_lv_nmos | Y_N A tail VSS | 8 | 0.13 | 4 | 2 |
| XM2 | sg13_lv_nmos | Y A_N tail VSS | 8 | 0.13 | 4 | 2 |
| XM3 | sg13_lv_nmos | tail VBN VSS VSS | 76.16 | 0.13 | 28 | 2.72 |
| XR1 | rppd | VDD Y_N VDD | 1 | 3.255 |  |  |
| XR2 | rppd | VDD Y VDD | 1 | 3.255 |  |  |

At its operating point each load reads 906 Ohm at typ_1p20V_25C, 1002 Ohm at slow_1p08V_125C and 820 Ohm at fast_1p32V_m40C. The load width stays at 1.0 um, whose heads need two contacts for the 460 uA tail limit and hold three as drawn at 0.3 mA a contact. The current density in the load is then at most 0.46 mA/um against 1.2 mA/um (SG13G2 Process Specification, Rev. 1.2, 2.8 for rppd and 2.15 for Cont).

## Testbench

`study/buf_op.sp` holds one cml_bias_1 (XBIAS) and two copies of the buffer on its VBN net, with no load on the outputs. Each buffer has a ground of its own, whose 0 V source carries its tail current.

| Instance | Inputs | Purpose |
|---|---|---|
| XDUT | A at VDD, A_N at VDD minus 0.38 V | static CML levels of a previous stage |
| XCROSS | A and A_N at VDD minus 0.19 V | the crossing point of an input edge, where the tail node sits lowest |

The replica in cml_bias_1 copies one pair half with XMNT, a tail of a quarter of the width of XM3 with the same finger width and length. The deck includes a copy of cml_bias_1 in which the source of XMNT is on a port of its own, so a 0 V source carries the current of XMNT without a device-current probe. The copy is written into the run folder and the cell file is not changed. The replica is held at the drain voltage of XDUT, so XCROSS, whose tail node sits lower, draws less.

The deck includes a file `corner.inc`, which holds the model sections, VDD and the temperature of one corner.

| Corner | MOS section | Resistor section | VDD (V) | Temperature (C) | Specification |
|---|---|---|---|---|---|
| typ_1p20V_25C | mos_tt | res_typ | 1.20 | 25 | locked |
| slow_1p08V_125C | mos_ss | res_wcs | 1.08 | 125 | locked |
| fast_1p32V_m40C | mos_ff | res_bcs | 1.32 | -40 | measured only |

typ_1p20V_25C and slow_1p08V_125C are the corners of the locked specification, and fast_1p32V_m40C is measured beside them only. A target missed at a corner that is measured only is reported and does not set the exit status.

## Running the study

You run the study from the top of the work tree, with `PDK_ROOT` set to the folder that holds `ihp-sg13g2`.

```
study/run_buf_op.py --jobs 3
```

The driver reads the corners and the windows from `signoff/spandiff.limits.toml` and the corners measured beside them from `signoff/measured_corners.toml` (`--measured`, or an empty name for none). It runs the cells as drawn at each corner, and each size of the tail-size table at each corner, up to `--jobs` ngspice at a time. Each run uses ngspice in batch mode and one thread, in a new folder under the system temporary directory, which receives the kit's `.spiceinit`, the deck, the buffer and the copy of the bias cell. The folder is removed after a good run and kept after a failed one, and its path is printed. The driver prints the figures of the cells as drawn and exits with status 1 when ngspice fails, reports an error or leaves out a figure, and when the cells as drawn miss a target at a locked corner. It writes this file only when every run has finished. The unit tests of the driver are in `tests/test_run_buf_op.py`.

The buf_tail that signoff measured after extraction is read from `study/signoff_tails.toml` (`--signoff`), with the sizes of cml_bias_1 in the netlists that signoff extracted, and the report says whether those are the sizes of the cell as drawn. The driver stops before any run when the file is missing or does not parse, and when a corner at which buf_tail is quoted is not run, so it needs the measured file.

## Figures and targets

| Figure | Definition |
|---|---|
| tail_ua | current in the ground of XDUT, which is the drain current of XM3 |
| swing_v | single-ended swing, VDD minus the low output V(Y_N) |
| high_drop_v | VDD minus the high output V(Y) |
| out_cm_v | output common mode, the mean of V(Y) and V(Y_N) |
| tail_vds_v | tail Vds, the voltage of node tail |
| tail_vdsat_v | drain saturation voltage of XM3 (vdss of the PSP model at the operating point) |
| pair_vgs_v | Vgs of XM1 |
| vbn_v | voltage of VBN |
| load_ohm | DC resistance of XR1 (r_dc of the model) |
| replica_ua | current in the source of XMNT |
| replica_vds_v | Vds of XMNT, the voltage of node T of the bias cell |
| replica_ratio | tail_ua divided by four times replica_ua |
| width_ratio | w of XM3 divided by w of XMNT |
| finger_ratio | finger width of XM3 divided by that of XMNT |
| length_ratio | l of XM3 divided by l of XMNT |

A figure prefixed `cross_` is taken at XCROSS. The driver holds the figures to the targets below at each corner.

| Target | Limit |
|---|---|
| swing_v | the buf_swing row of the limits file (0.34 to 0.46 V) |
| tail_ua | the buf_tail row of the limits file (340 to 460 uA) |
| tail_vdsat_v and cross_tail_vdsat_v | at most 0.17 V |
| tail_vds_v and cross_tail_vds_v | above the tail Vdsat of the same copy |
| replica_ratio | 1, within 1 % |
| width_ratio | 4, within 0.0001 |
| finger_ratio and length_ratio | 1, within 0.0001 |

## Results

| Figure | typ_1p20V_25C static | typ_1p20V_25C crossing | slow_1p08V_125C static | slow_1p08V_125C crossing | fast_1p32V_m40C static | fast_1p32V_m40C crossing |
|---|---|---|---|---|---|---|
| Tail current (uA) | 402.0 | 369.4 | 391.7 | 360.4 | 441.9 | 411.6 |
| Single-ended swing (V) | 0.363 |  | 0.387 |  | 0.361 |  |
| High-output droop (mV) | 1.8 |  | 5.5 |  | 1.0 |  |
| Output common mode (V) | 1.018 | 1.033 | 0.884 | 0.899 | 1.139 | 1.151 |
| Tail Vds (V) | 0.436 | 0.364 | 0.307 | 0.248 | 0.562 | 0.485 |
| Tail Vdsat (V) | 0.144 | 0.144 | 0.168 | 0.168 | 0.129 | 0.129 |
| Pair Vgs (V) | 0.764 | 0.646 | 0.773 | 0.642 | 0.758 | 0.645 |
| VBN (V) | 0.494 |  | 0.499 |  | 0.476 |  |

The replica against the tail of XDUT:

| Figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| Replica tail current (uA) | 100.53 | 97.80 | 110.50 |
| Replica Vds, node T (V) | 0.4360 | 0.3064 | 0.5619 |
| Tail Vds of XDUT (V) | 0.4359 | 0.3074 | 0.5615 |
| replica_ratio | 0.9998 | 1.0013 | 0.9997 |
| width_ratio | 4 | 4 | 4 |
| finger_ratio | 1 | 1 | 1 |
| length_ratio | 1 | 1 | 1 |

Every corner meets every target.

## Tail margins

The table gives the schematic tail of XDUT at each corner against the window of the buf_tail row (340 to 460 uA), with its margin to the nearer limit in uA and in percent of that limit.

| Corner | Specification | Tail (uA) | Nearer limit (uA) | Margin (uA) | Margin (% of the limit) |
|---|---|---|---|---|---|
| typ_1p20V_25C | locked | 402.0 | 460 | 58.0 | 12.6 |
| slow_1p08V_125C | locked | 391.7 | 340 | 51.7 | 15.2 |
| fast_1p32V_m40C | measured only | 441.9 | 460 | 18.1 | 3.9 |

Signoff measured the buf_tail row on the extracted netlists at these values, in the scratch signoff run of make measured on 2026-12-21 that ended at 09:01 UTC, on the cells of commit 205286c. They are quoted here and not run by this study, and are of the cells as drawn. The cml_bias_1 operating-point study (Tail margins) gives the tails of the other rows, what moves them, and the candidates that re-centre them.

| Row | Corner | Tail after extraction (uA) | Nearer limit (uA) | Margin (uA) | Margin (% of the limit) |
|---|---|---|---|---|---|
| buf_tail | typ_1p20V_25C | 401.3 | 460 | 58.7 | 12.8 |
| buf_tail | slow_1p08V_125C | 389.9 | 340 | 49.9 | 14.7 |
| buf_tail | fast_1p32V_m40C | 441.4 | 460 | 18.6 | 4.0 |

## Tail size

The tail is sized as the smallest that keeps tail_ua and swing_v in their windows at the locked corners, with a tail Vdsat of at most 0.17 V and a tail Vds above it in XDUT and XCROSS, at the current that cml_bias_1 delivers. The driver runs each size below at every corner with the same deck. The buffer is a copy with XM3 at that size, and the bias cell is the sense copy with XMNT at a quarter of the tail fingers, of the same finger width and length. Both copies are written into the run folder. The table gives the figures of XDUT, and its last column names the rule targets that a size misses at each corner, in XDUT or XCROSS. A miss at a corner that is measured only is named and does not count against the size. The greatest tail Vdsat of a size is taken over every corner and both copies.

| Tail w (um) | l (um) | ng | Replica w (um) | Replica ng | typ_1p20V_25C tail (uA) | typ_1p20V_25C Vds (V) | typ_1p20V_25C Vdsat (V) | typ_1p20V_25C swing (V) | slow_1p08V_125C tail (uA) | slow_1p08V_125C Vds (V) | slow_1p08V_125C Vdsat (V) | slow_1p08V_125C swing (V) | fast_1p32V_m40C tail (uA) | fast_1p32V_m40C Vds (V) | fast_1p32V_m40C Vdsat (V) | fast_1p32V_m40C swing (V) | Rule |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 43.52 | 0.13 | 16 | 10.88 | 4 | 397.1 | 0.438 | 0.1571 | 0.358 | 385.7 | 0.310 | 0.1809 | 0.381 | 436.9 | 0.563 | 0.1440 | 0.357 | tail_vdsat_v, cross_tail_vdsat_v at slow_1p08V_125C |
| 54.4 | 0.13 | 20 | 13.6 | 5 | 399.2 | 0.437 | 0.1512 | 0.360 | 388.3 | 0.309 | 0.1750 | 0.384 | 439.0 | 0.562 | 0.1373 | 0.359 | tail_vdsat_v, cross_tail_vdsat_v at slow_1p08V_125C |
| 65.28 | 0.13 | 24 | 16.32 | 6 | 400.8 | 0.436 | 0.1470 | 0.361 | 390.2 | 0.308 | 0.1708 | 0.386 | 440.6 | 0.562 | 0.1325 | 0.360 | tail_vdsat_v, cross_tail_vdsat_v at slow_1p08V_125C |
| 76.16 | 0.13 | 28 | 19.04 | 7 | 402.0 | 0.436 | 0.1439 | 0.363 | 391.7 | 0.307 | 0.1677 | 0.387 | 441.9 | 0.562 | 0.1289 | 0.361 | meets |
| 87.04 | 0.13 | 32 | 21.76 | 8 | 403.1 | 0.436 | 0.1415 | 0.363 | 393.0 | 0.307 | 0.1653 | 0.388 | 443.0 | 0.561 | 0.1260 | 0.362 | meets |
| 97.92 | 0.13 | 36 | 24.48 | 9 | 404.0 | 0.435 | 0.1396 | 0.364 | 394.1 | 0.306 | 0.1634 | 0.389 | 443.9 | 0.561 | 0.1238 | 0.363 | meets |
| 87.04 | 0.3 | 32 | 21.76 | 8 | 415.0 | 0.431 | 0.1412 | 0.374 | 405.1 | 0.302 | 0.1794 | 0.400 | 455.3 | 0.557 | 0.1194 | 0.372 | tail_vdsat_v, cross_tail_vdsat_v at slow_1p08V_125C |
| 130.56 | 0.3 | 48 | 32.64 | 12 | 418.5 | 0.430 | 0.1323 | 0.377 | 409.5 | 0.300 | 0.1684 | 0.404 | 458.5 | 0.556 | 0.1108 | 0.375 | meets |

The smallest size in the table that meets the rule, by gate area, is 76.16/0.13 in 28 fingers, with a greatest tail Vdsat of 0.1677 V (slow_1p08V_125C), 2.3 mV under the 0.17 V bound. The drawn XM3 is that size, and its run gives a greatest tail Vdsat of 0.1677 V (slow_1p08V_125C), 2.3 mV under the 0.17 V bound.

## First sizing, with a stand-in bias

The tail was sized before cml_bias_1 existed, with a stand-in on VBN (an ideal 50 uA into a diode-connected sg13_lv_nmos with the length and finger width of the tail and one eighth of its fingers). It was widened in steps of eight fingers, with the diode following at one eighth, and the table gives the figures of XDUT with the loads at 3.255 um.

| Tail w (um) | Tail ng | Finger (um) | Diode w (um), ng | Tail typ (uA) | Tail slow (uA) | Vdsat typ (V) | Vdsat slow (V) | Swing typ (V) | Swing slow (V) |
|---|---|---|---|---|---|---|---|---|---|
| 60 | 24 | 2.5 | 7.5, 3 | 403.7 | 369.5 | 0.1514 | 0.1890 | 0.364 | 0.366 |
| 65.28 | 24 | 2.72 | 8.16, 3 | 405.7 | 370.8 | 0.1487 | 0.1859 | 0.366 | 0.367 |
| 87.04 | 32 | 2.72 | 10.88, 4 | 412.0 | 374.5 | 0.1410 | 0.1766 | 0.371 | 0.371 |
| 108.8 | 40 | 2.72 | 13.6, 5 | 417.3 | 377.7 | 0.1360 | 0.1706 | 0.376 | 0.374 |
| 120 | 48 | 2.5 | 15, 6 | 419.3 | 378.8 | 0.1341 | 0.1683 | 0.378 | 0.375 |
| 130.56 | 48 | 2.72 | 16.32, 6 | 422.0 | 380.6 | 0.1325 | 0.1664 | 0.380 | 0.377 |

A tail of 60/0.3 reaches a Vdsat of 0.189 V at the slow corner. At 125 C the tail works in moderate inversion, where the saturation voltage of the model tends to a few kT/q rather than to zero, and widening lowers it slowly. Forty fingers stop 0.6 mV above the 0.17 V bound, and the first schematic took 48 fingers at the full row width. The loads were trimmed to 3.255 um with the stand-in, which drew 422.0 uA for a typical swing of 0.380 V.
