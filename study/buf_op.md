# cml_buf_1 operating-point study

cml_buf_1 is an NMOS differential pair (XM1 and XM2) with rppd loads to VDD and an NMOS tail (XM3) whose gate is VBN. This study sets the width of the tail and the length of the loads from DC operating points at the two corners of the specification, before layout. The sized schematic is `cells/cml_buf_1.spice`, which is also the LVS reference. The logic is Y = A, so when A is high XM1 conducts and pulls Y_N low.

## Sizes

| Instance | Device | Nets | w (um) | l (um) | ng | Finger (um) |
|---|---|---|---|---|---|---|
| XM1 | sg13_lv_nmos | Y_N A tail VSS | 8 | 0.13 | 4 | 2.0 |
| XM2 | sg13_lv_nmos | Y A_N tail VSS | 8 | 0.13 | 4 | 2.0 |
| XM3 | sg13_lv_nmos | tail VBN VSS VSS | 130.56 | 0.3 | 48 | 2.72 |
| XR1 | rppd | VDD Y_N VDD | 1.0 | 3.255 | | |
| XR2 | rppd | VDD Y VDD | 1.0 | 3.255 | | |

The tail fingers take the full width of the N row (2.72 um). At its operating point each load reads 906 Ohm at the typical corner and 1002 Ohm at the slow corner. The load width stays at 1.0 um, whose heads need two contacts for the 460 uA tail limit and hold three as drawn at 0.3 mA a contact. The current density in the load is then at most 0.46 mA/um against 1.2 mA/um (SG13G2 Process Specification, Rev. 1.2, 2.8 for rppd and 2.15 for Cont).

## Testbench

`study/buf_op.sp` holds two copies of the buffer on one VBN net, with no load on the outputs.

| Instance | Inputs | Purpose |
|---|---|---|
| XDUT | A at VDD, A_N at VDD minus 0.38 V | static CML levels of a previous stage |
| XCROSS | A and A_N at VDD minus 0.19 V | the crossing point of an input edge, where the tail node sits lowest |

VBN comes from a stand-in for cml_bias_1. An ideal 50 uA source feeds a diode-connected sg13_lv_nmos with the length and finger width of the tail and one eighth of its fingers, which sets a mirror ratio of 8. In a SPICE fixture the stand-in reads as follows.

```
IBN VDD VBN DC 50u
XMBN VBN VBN VSS VSS sg13_lv_nmos w=16.32u l=0.3u ng=6 m=1
```

The deck includes the cell and a file `corner.inc`, which holds the model sections, VDD and the temperature of one corner.

| Corner | MOS section | Resistor section | VDD (V) | Temperature (C) |
|---|---|---|---|---|
| typ_1p20V_25C | mos_tt | res_typ | 1.20 | 25 |
| slow_1p08V_125C | mos_ss | res_wcs | 1.08 | 125 |

## Running the study

You run the study from the top of the work tree, with `PDK_ROOT` set to the folder that holds `ihp-sg13g2`.

```
study/run_buf_op.py
```

The driver reads the corners from `signoff/spandiff.limits.toml` and writes `corner.inc` for each of them. Each corner runs in a new folder under the system temporary directory, which receives the kit's `.spiceinit`, the deck and the cell. ngspice runs there in batch mode with PDK=ihp-sg13g2 and one thread. The driver prints the figures of each corner and exits with status 1 when ngspice fails, reports an error or leaves out a figure, and when a target is missed. The folder of a failed run is kept and its path is printed. The figures below were taken with ngspice-45 and the kit's PSP 103.6 models, loaded through OSDI.

The unit tests of the driver are in `tests/test_run_buf_op.py`.

## Figures and targets

| Figure | Definition |
|---|---|
| tail_ua | drain current of XM3 |
| swing_v | single-ended swing, VDD minus the low output V(Y_N) |
| high_drop_v | VDD minus the high output V(Y) |
| out_cm_v | output common mode, the mean of V(Y) and V(Y_N) |
| tail_vds_v | tail Vds, the voltage of node tail |
| tail_vdsat_v | drain saturation voltage of XM3 (vdss of the PSP model at the operating point) |
| pair_vgs_v | Vgs of XM1 |
| vbn_v | voltage of VBN |
| load_ohm | DC resistance of XR1 (r_dc of the model) |
| mirror_ratio | w of XM3 divided by w of the diode |
| finger_ratio | finger width of XM3 divided by that of the diode |
| length_ratio | l of XM3 divided by l of the diode |

A figure prefixed `cross_` is taken at XCROSS. The driver holds the figures to the targets below at each corner.

| Target | Limit |
|---|---|
| swing_v | the buf_swing row of the limits file (0.34 to 0.46 V) |
| tail_ua | the buf_tail row of the limits file (340 to 460 uA) |
| tail_vdsat_v and cross_tail_vdsat_v | at most 0.17 V |
| tail_vds_v and cross_tail_vds_v | above the tail Vdsat of the same copy |
| mirror_ratio | 8, within 1e-4 |
| finger_ratio and length_ratio | 1, within 1e-4 |

## Results

Both corners meet every target.

### typ_1p20V_25C

| Figure | Static levels | Crossing |
|---|---|---|
| Tail current | 422.0 uA | 394.2 uA |
| Single-ended swing | 0.380 V | |
| High-output droop | 2.2 mV | |
| Output common mode | 1.009 V | 1.021 V |
| Tail Vds | 0.429 V | 0.357 V |
| Tail Vdsat | 0.133 V | 0.133 V |
| Pair Vgs | 0.771 V | 0.653 V |
| VBN | 0.372 V | 0.372 V |
| Load | 906 Ohm | |

### slow_1p08V_125C

| Figure | Static levels | Crossing |
|---|---|---|
| Tail current | 380.6 uA | 355.8 uA |
| Single-ended swing | 0.377 V | |
| High-output droop | 4.9 mV | |
| Output common mode | 0.889 V | 0.902 V |
| Tail Vds | 0.312 V | 0.249 V |
| Tail Vdsat | 0.166 V | 0.166 V |
| Pair Vgs | 0.768 V | 0.641 V |
| VBN | 0.363 V | 0.363 V |
| Load | 1002 Ohm | |

## Tail width

The tail was widened in steps of eight fingers, with the diode following at one eighth of the fingers and the same finger width. The table gives the figures of XDUT with the loads at 3.255 um.

| Tail w (um) | Tail ng | Finger (um) | Diode w (um), ng | Tail typ (uA) | Tail slow (uA) | Vdsat typ (V) | Vdsat slow (V) | Swing typ (V) | Swing slow (V) |
|---|---|---|---|---|---|---|---|---|---|
| 60 | 24 | 2.5 | 7.5, 3 | 403.7 | 369.5 | 0.1514 | 0.1890 | 0.364 | 0.366 |
| 65.28 | 24 | 2.72 | 8.16, 3 | 405.7 | 370.8 | 0.1487 | 0.1859 | 0.366 | 0.367 |
| 87.04 | 32 | 2.72 | 10.88, 4 | 412.0 | 374.5 | 0.1410 | 0.1766 | 0.371 | 0.371 |
| 108.8 | 40 | 2.72 | 13.6, 5 | 417.3 | 377.7 | 0.1360 | 0.1706 | 0.376 | 0.374 |
| 120 | 48 | 2.5 | 15, 6 | 419.3 | 378.8 | 0.1341 | 0.1683 | 0.378 | 0.375 |
| 130.56 | 48 | 2.72 | 16.32, 6 | 422.0 | 380.6 | 0.1325 | 0.1664 | 0.380 | 0.377 |

A tail of 60/0.3 reaches a Vdsat of 0.189 V at the slow corner. At 125 C the tail works in moderate inversion, where the saturation voltage of the model tends to a few kT/q rather than to zero, and widening lowers it slowly. Forty fingers stop 0.6 mV above the 0.17 V bound. The schematic takes 48 fingers at the full row width, which leaves 3.6 mV of margin. The N row then holds 56 fingers, 48 of them in the tail.

## Tail current and swing

The stand-in gives 422 uA at the typical corner rather than 400 uA. Its diode sits at VBN (0.372 V) while the tail sits at 0.429 V, and a 0.3 um device has a finite output resistance. The same effect lowers the tail current at the crossing, where the tail Vds is 72 mV lower at the typical corner and 62 mV lower at the slow one. cml_bias_1 holds its replica at the drain voltage of the tail, which is meant to remove this offset.

The loads were trimmed to 3.255 um to centre the typical swing at 0.380 V with the stand-in's 422 uA. With a bias that sets 400 uA at the typical corner, these loads give a swing of about 0.362 V (906 Ohm times 400 uA), and loads of 3.4 um (about 940 Ohm) would bring it back near 0.377 V.

At the crossing of the slow corner the tail Vds is 0.249 V against a Vdsat of 0.166 V, the pair Vgs is 0.641 V and the output common mode is 0.902 V.
