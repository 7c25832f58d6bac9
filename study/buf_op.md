# cml_buf_1 operating-point study

cml_buf_1 is an NMOS differential pair (XM1 and XM2) with rppd loads to VDD and an NMOS tail (XM3) whose gate is VBN, which cml_bias_1 sets. This study gives the DC operating point of the buffer at the two corners of the specification, with the bias cell feeding VBN, on the schematic `cells/cml_buf_1.spice`, which is also the LVS reference. The logic is Y = A, so when A is high XM1 conducts and pulls Y_N low. `study/run_buf_op.py` writes this file on each run, and `study/bias_op.md` covers the bias cell.

## Sizes

| Instance | Device | Nets | w (um) | l (um) | ng | Finger (um) |
|---|---|---|---|---|---|---|
| XM1 | sg13_lv_nmos | Y_N A tail VSS | 8 | 0.13 | 4 | 2 |
| XM2 | sg13_lv_nmos | Y A_N tail VSS | 8 | 0.13 | 4 | 2 |
| XM3 | sg13_lv_nmos | tail VBN VSS VSS | 130.56 | 0.3 | 48 | 2.72 |
| XR1 | rppd | VDD Y_N VDD | 1 | 3.255 |  |  |
| XR2 | rppd | VDD Y VDD | 1 | 3.255 |  |  |

At its operating point each load reads 906 Ohm at typ_1p20V_25C and 1002 Ohm at slow_1p08V_125C. The load width stays at 1.0 um, whose heads need two contacts for the 460 uA tail limit and hold three as drawn at 0.3 mA a contact. The current density in the load is then at most 0.46 mA/um against 1.2 mA/um (SG13G2 Process Specification, Rev. 1.2, 2.8 for rppd and 2.15 for Cont).

## Testbench

`study/buf_op.sp` holds one cml_bias_1 (XBIAS) and two copies of the buffer on its VBN net, with no load on the outputs. Each buffer has a ground of its own, whose 0 V source carries its tail current.

| Instance | Inputs | Purpose |
|---|---|---|
| XDUT | A at VDD, A_N at VDD minus 0.38 V | static CML levels of a previous stage |
| XCROSS | A and A_N at VDD minus 0.19 V | the crossing point of an input edge, where the tail node sits lowest |

The replica in cml_bias_1 copies one pair half with XMNT, a tail of a quarter of the width of XM3 with the same finger width and length. The deck includes a copy of cml_bias_1 in which the source of XMNT is on a port of its own, so a 0 V source carries the current of XMNT without a device-current probe. The copy is written into the run folder and the cell file is not changed. The replica is held at the drain voltage of XDUT, so XCROSS, whose tail node sits lower, draws less.

The deck includes a file `corner.inc`, which holds the model sections, VDD and the temperature of one corner.

| Corner | MOS section | Resistor section | VDD (V) | Temperature (C) |
|---|---|---|---|---|
| typ_1p20V_25C | mos_tt | res_typ | 1.20 | 25 |
| slow_1p08V_125C | mos_ss | res_wcs | 1.08 | 125 |

## Running the study

You run the study from the top of the work tree, with `PDK_ROOT` set to the folder that holds `ihp-sg13g2`.

```
study/run_buf_op.py
```

The driver reads the corners and the windows from `signoff/spandiff.limits.toml`. Each corner runs with ngspice in batch mode and one thread, in a new folder under the system temporary directory, which receives the kit's `.spiceinit`, the deck, the buffer and the copy of the bias cell. The folder is removed after a good run and kept after a failed one, and its path is printed. The driver prints the figures of each corner and exits with status 1 when ngspice fails, reports an error or leaves out a figure, and when a target is missed. It rewrites this file when every corner has run. The unit tests of the driver are in `tests/test_run_buf_op.py`.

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

Run on 2026-12-20 with ngspice-45 and the PSP 103.6 models of the kit.

| Figure | typ_1p20V_25C static | typ_1p20V_25C crossing | slow_1p08V_125C static | slow_1p08V_125C crossing |
|---|---|---|---|---|
| Tail current (uA) | 406.6 | 379.1 | 380.5 | 355.7 |
| Single-ended swing (V) | 0.367 |  | 0.376 |  |
| High-output droop (mV) | 1.9 |  | 4.9 |  |
| Output common mode (V) | 1.016 | 1.028 | 0.889 | 0.902 |
| Tail Vds (V) | 0.434 | 0.361 | 0.312 | 0.250 |
| Tail Vdsat (V) | 0.132 | 0.132 | 0.166 | 0.166 |
| Pair Vgs (V) | 0.766 | 0.649 | 0.768 | 0.640 |
| VBN (V) | 0.370 |  | 0.363 |  |

The replica against the tail of XDUT:

| Figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| Replica tail current (uA) | 101.67 | 95.04 |
| Replica Vds, node T (V) | 0.4345 | 0.3112 |
| Tail Vds of XDUT (V) | 0.4343 | 0.3120 |
| replica_ratio | 0.9998 | 1.0008 |
| width_ratio | 4 | 4 |
| finger_ratio | 1 | 1 |
| length_ratio | 1 | 1 |

Both corners meet every target.

## Tail width

The tail was sized before cml_bias_1 existed, with a stand-in on VBN (an ideal 50 uA into a diode-connected sg13_lv_nmos with the length and finger width of the tail and one eighth of its fingers). It was widened in steps of eight fingers, with the diode following at one eighth, and the table gives the figures of XDUT with the loads at 3.255 um.

| Tail w (um) | Tail ng | Finger (um) | Diode w (um), ng | Tail typ (uA) | Tail slow (uA) | Vdsat typ (V) | Vdsat slow (V) | Swing typ (V) | Swing slow (V) |
|---|---|---|---|---|---|---|---|---|---|
| 60 | 24 | 2.5 | 7.5, 3 | 403.7 | 369.5 | 0.1514 | 0.1890 | 0.364 | 0.366 |
| 65.28 | 24 | 2.72 | 8.16, 3 | 405.7 | 370.8 | 0.1487 | 0.1859 | 0.366 | 0.367 |
| 87.04 | 32 | 2.72 | 10.88, 4 | 412.0 | 374.5 | 0.1410 | 0.1766 | 0.371 | 0.371 |
| 108.8 | 40 | 2.72 | 13.6, 5 | 417.3 | 377.7 | 0.1360 | 0.1706 | 0.376 | 0.374 |
| 120 | 48 | 2.5 | 15, 6 | 419.3 | 378.8 | 0.1341 | 0.1683 | 0.378 | 0.375 |
| 130.56 | 48 | 2.72 | 16.32, 6 | 422.0 | 380.6 | 0.1325 | 0.1664 | 0.380 | 0.377 |

A tail of 60/0.3 reaches a Vdsat of 0.189 V at the slow corner. At 125 C the tail works in moderate inversion, where the saturation voltage of the model tends to a few kT/q rather than to zero, and widening lowers it slowly. Forty fingers stop 0.6 mV above the 0.17 V bound, and the schematic takes 48 fingers at the full row width. The loads were trimmed to 3.255 um with the stand-in, which drew 422.0 uA for a typical swing of 0.380 V.
