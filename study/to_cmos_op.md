# cml_to_cmos_1 operating-point study

`study/run_to_cmos_op.py` writes this file. This run is `study/run_to_cmos_op.py --jobs 3` on 2026-12-21 at 08:58 UTC with ngspice-45 and the PSP 103.6 models of the kit, 51 ngspice runs on 3 jobs in 231 s.

cml_to_cmos_1 turns a CML input into a CMOS output. An NMOS pair (XM1 and XM2) on an NMOS tail (XM3), whose gate is VBN from cml_bias_1, works into a PMOS current mirror, with XM4 as the diode on D and XM5 driving O. O follows A_N, and an inverter (XM6 and XM7) turns O into Y, so Y follows A. This study gives the DC operating point of the converter at the corners of the specification and at the corner measured beside them, with cml_bias_1 feeding VBN, on the schematic `cells/cml_to_cmos_1.spice`. It also runs the bench `benches/to_cmos.sp` on the schematic netlists, for the drawn converter, for each row of the sizing table and for other forms of the converter, and draws each of these copies with `spandiff build`. `study/buf_op.md` covers cml_buf_1 and `study/bias_op.md` the bias cell.

## Sizes

| Instance | Device | Nets | w (um) | l (um) | ng | Finger (um) |
|---|---|---|---|---|---|---|
| XM1 | sg13_lv_nmos | O A tail VSS | 4 | 0.13 | 2 | 2 |
| XM2 | sg13_lv_nmos | D A_N tail VSS | 4 | 0.13 | 2 | 2 |
| XM3 | sg13_lv_nmos | tail VBN VSS VSS | 38.08 | 0.13 | 14 | 2.72 |
| XM4 | sg13_lv_pmos | D D VDD VDD | 6 | 0.13 | 3 | 2 |
| XM5 | sg13_lv_pmos | O D VDD VDD | 6 | 0.13 | 3 | 2 |
| XM6 | sg13_lv_pmos | Y O VDD VDD | 5.61 | 0.13 | 3 | 1.87 |
| XM7 | sg13_lv_nmos | Y O VSS VSS | 1.48 | 0.13 | 1 | 1.48 |

## Testbench

`study/to_cmos_op.sp` holds one cml_bias_1 (XBIAS), three copies of the converter and one cml_buf_1 on its VBN net, with no load on the outputs. Each converter has a supply of its own and the source of its XM3 on a ground of its own, whose 0 V source carries the tail current alone. The deck includes a copy of the converter in which the source of XM3 is on a port of its own. The copy is written into the scratch folder and the cell file is not changed. The buffer has a ground of its own, as in `study/buf_op.sp`.

| Instance | Inputs | Purpose |
|---|---|---|
| XHIGH | A at VDD, A_N at VDD minus 0.38 V | output state with A high (Y high, O low) |
| XLOW | A at VDD minus 0.38 V, A_N at VDD | output state with A low (Y low, O high) |
| XCM | A and A_N at VDD minus 0.19 V | input common mode, the crossing point of an input edge |
| XBUF | A at VDD, A_N at VDD minus 0.38 V | tail current of cml_buf_1 on the same VBN at static levels |

`benches/to_cmos.sp` drives the converter at 1 GHz through two cml_buf_1 stages. It measures the delay of each edge and the duty cycle of the converter that drives one sg13g2_buf_1 input plus 5 fF, and the supply current of that converter. A second converter drives four sg13g2_buf_1 inputs plus 5 fF, and its 10 to 90 % slew is divided by that of sg13g2_buf_1 driving the same load (slew ratio). The bench runs unchanged on `cells/cml_to_cmos_1.spice`, `cells/cml_buf_1.spice`, `cells/cml_bias_1.spice` and `build/extracted/sg13g2_buf_1.spice`, which `signoff extract signoff/spandiff.toml sg13g2_buf_1` writes. For a sizing row or another form, a copy of the converter in the scratch folder takes the place of the cell file.

Each run includes the model sections, VDD, the temperature and the fixed seed of one corner, in the header that `spandiff/char/spice.py` writes for the benches.

| Corner | MOS section | Resistor section | VDD (V) | Temperature (C) | Specification |
|---|---|---|---|---|---|
| typ_1p20V_25C | mos_tt | res_typ | 1.20 | 25 | locked |
| slow_1p08V_125C | mos_ss | res_wcs | 1.08 | 125 | locked |
| fast_1p32V_m40C | mos_ff | res_bcs | 1.32 | -40 | measured only |

typ_1p20V_25C and slow_1p08V_125C are the corners of the locked specification, and fast_1p32V_m40C is measured beside them only. A target missed at a corner that is measured only is reported and does not set the exit status.

## Running the study

You run the study from the top of the work tree, with `PDK_ROOT` set to the folder that holds `ihp-sg13g2`.

```
study/run_to_cmos_op.py --jobs 3
```

The driver reads the corners and the spec rows of the to_cmos bench from `signoff/spandiff.limits.toml`, the corners measured beside them from `signoff/measured_corners.toml` (`--measured`, or an empty name for none), and the area budget of the converter from the goals of `signoff/spandiff.toml`. It writes a copy of the converter for each sizing row and each other form into a folder of its own under the scratch folder (`build/study/to_cmos_op`, or `--scratch`), and draws the copy there with `python -m spandiff build`. It then runs the operating-point deck and the bench at each corner, and the bench on each copy at each corner, up to `--jobs` ngspice at a time, each in batch mode with one thread. Each run has a folder of its own, which keeps its deck and log.

The driver stops with status 1 when a file is missing, when ngspice fails, reports an error, leaves out a figure or prints a line that does not parse, when the build prints anything but its size line or a single refusal, and when the copy of the drawn row does not give the figures of the cell. A refused build is a finding of the study and is given in the tables. The driver writes this file only when every run has finished, and exits with status 1 when the drawn converter misses the duty-cycle target or a binding spec row at a locked corner. A miss at a corner that is measured only is reported and sets no status, and the sizing rows and other forms gate nothing. The unit tests of the driver are in `tests/test_run_to_cmos_op.py`.

## Figures

| Figure | Definition |
|---|---|
| tail current | current in the source of XM3, carried by its own 0 V source |
| tail Vds | voltage of node tail |
| tail Vdsat | drain saturation voltage of XM3 (vdss of the PSP model at the operating point) |
| region | triode where the tail Vds is below its Vdsat, saturation otherwise |
| O swing | O with A low minus O with A high |
| supply current | current in the supply of one converter, which includes its inverter |
| delay | time from the input differential crossing to the half-supply crossing of Y, each edge |
| duty cycle | time from a rising to the next falling half-supply crossing of Y, over the period |
| slew ratio | 10 to 90 % slew of the converter into four sg13g2_buf_1 inputs plus 5 fF, over that of sg13g2_buf_1 into the same load, each edge |
| worst slew ratio | greatest slew ratio over both edges and every corner |
| duty window | the duty-cycle target of 48 to 52 % |
| width and area | of a copy as drawn by `spandiff build`, from the SIZE line of the LEF that it writes |

## Results

### Tail current

The tail of the converter has 14 fingers and that of cml_buf_1 28, of the same finger width and length. The table gives the tail of each converter in the operating-point deck and of the buffer beside it.

| Copy | typ_1p20V_25C tail (uA) | typ_1p20V_25C Vds (V) | typ_1p20V_25C Vdsat (V) | typ_1p20V_25C region | slow_1p08V_125C tail (uA) | slow_1p08V_125C Vds (V) | slow_1p08V_125C Vdsat (V) | slow_1p08V_125C region | fast_1p32V_m40C tail (uA) | fast_1p32V_m40C Vds (V) | fast_1p32V_m40C Vdsat (V) | fast_1p32V_m40C region |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Converter, A high | 147.6 | 0.206 | 0.144 | saturation | 130.8 | 0.100 | 0.168 | triode | 173.0 | 0.326 | 0.129 | saturation |
| Converter, A low | 188.5 | 0.380 | 0.144 | saturation | 179.2 | 0.244 | 0.168 | saturation | 211.8 | 0.515 | 0.129 | saturation |
| Converter, inputs at common mode | 178.9 | 0.339 | 0.144 | saturation | 172.3 | 0.219 | 0.168 | saturation | 201.5 | 0.464 | 0.129 | saturation |
| cml_buf_1, static, as measured | 402.0 | 0.436 | 0.144 | saturation | 391.7 | 0.307 | 0.168 | saturation | 441.9 | 0.562 | 0.129 | saturation |
| cml_buf_1 scaled by 14/28 fingers | 201.0 |  |  |  | 195.9 |  |  |  | 220.9 |  |  |  |

With A low the converter tail is 93.8 % of the scaled buffer tail at typ_1p20V_25C, 91.5 % at slow_1p08V_125C and 95.9 % at fast_1p32V_m40C. With A high the converter tail is 73.4 % of the scaled buffer tail at typ_1p20V_25C, 66.8 % at slow_1p08V_125C and 78.3 % at fast_1p32V_m40C. VBN is 0.494 V at typ_1p20V_25C, 0.499 V at slow_1p08V_125C and 0.476 V at fast_1p32V_m40C.

The pair shares the tail current as below. With no DC load on O, XM1 carries only the current that XM5 mirrors from XM2. With A high both halves therefore conduct, and the tail node falls.

| State | typ_1p20V_25C XM1 (uA) | typ_1p20V_25C XM2 (uA) | slow_1p08V_125C XM1 (uA) | slow_1p08V_125C XM2 (uA) | fast_1p32V_m40C XM1 (uA) | fast_1p32V_m40C XM2 (uA) |
|---|---|---|---|---|---|---|
| A high | 81.3 | 66.3 | 71.1 | 59.7 | 96.3 | 76.7 |
| A low | 5.0 | 183.5 | 11.4 | 167.8 | 3.2 | 208.6 |

### Mirror output

The mirror output O, the diode node D, the output Y and the supply current of each converter in each output state:

| Figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| O with A high (V) | 0.227 | 0.122 | 0.348 |
| O with A low (V) | 1.196 | 1.068 | 1.318 |
| O swing (V) | 0.969 | 0.946 | 0.969 |
| D with A high (V) | 0.616 | 0.490 | 0.759 |
| D with A low (V) | 0.494 | 0.353 | 0.645 |
| Y with A high (V) | 1.200 | 1.080 | 1.320 |
| Y with A low (V) | 0.000 | 0.000 | 0.000 |
| Supply with A high (uA) | 147.6 | 130.8 | 173.7 |
| Supply with A low (uA) | 188.5 | 179.2 | 211.8 |

### Devices at the input common mode

With A and A_N at VDD minus 0.19 V each device of XCM works as below. The Vds of a PMOS is a magnitude. The inverter sits at its switching point only if O does, and the second table gives where O and Y sit.

| Device | typ_1p20V_25C Vds (V) | typ_1p20V_25C Vdsat (V) | typ_1p20V_25C Vds/Vdsat | slow_1p08V_125C Vds (V) | slow_1p08V_125C Vdsat (V) | slow_1p08V_125C Vds/Vdsat | fast_1p32V_m40C Vds (V) | fast_1p32V_m40C Vdsat (V) | fast_1p32V_m40C Vds/Vdsat |
|---|---|---|---|---|---|---|---|---|---|
| XM1 | 0.247 | 0.203 | 1.21 | 0.229 | 0.223 | 1.03 | 0.269 | 0.199 | 1.35 |
| XM2 | 0.247 | 0.203 | 1.21 | 0.229 | 0.223 | 1.03 | 0.269 | 0.199 | 1.35 |
| XM3 | 0.339 | 0.144 | 2.35 | 0.219 | 0.168 | 1.31 | 0.464 | 0.129 | 3.60 |
| XM4 | 0.614 | 0.220 | 2.79 | 0.632 | 0.252 | 2.51 | 0.587 | 0.205 | 2.87 |
| XM5 | 0.614 | 0.220 | 2.79 | 0.632 | 0.252 | 2.51 | 0.587 | 0.205 | 2.87 |
| XM6 | 0.061 | 0.210 | 0.29 | 0.010 | 0.242 | 0.04 | 0.828 | 0.210 | 3.95 |
| XM7 | 1.139 | 0.178 | 6.39 | 1.070 | 0.156 | 6.87 | 0.492 | 0.268 | 1.84 |

| Figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| O (V) | 0.586 | 0.448 | 0.733 |
| D (V) | 0.586 | 0.448 | 0.733 |
| Y (V) | 1.139 | 1.070 | 0.492 |
| Y in percent of VDD | 94.9 | 99.0 | 37.3 |
| Tail current (uA) | 178.9 | 172.3 | 201.5 |
| Supply current (uA) | 211.2 | 178.4 | 308.3 |

### Timing at 1 GHz

`benches/to_cmos.sp` on the schematic netlists, with the drawn inverter:

| Figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| Delay, rising edge (ps) | 113.9 | 120.1 | 105.1 |
| Delay, falling edge (ps) | 98.8 | 128.7 | 75.1 |
| Duty cycle (%) | 48.62 | 50.96 | 47.13 |
| Supply current (uA) | 189.3 | 175.8 | 217.4 |
| Converter slew, rising (ps) | 77.8 | 80.3 | 69.5 |
| Converter slew, falling (ps) | 68.4 | 86.4 | 60.1 |
| sg13g2_buf_1 slew, rising (ps) | 119.4 | 178.6 | 79.3 |
| sg13g2_buf_1 slew, falling (ps) | 85.1 | 136.6 | 60.3 |
| Slew ratio, rising | 0.651 | 0.450 | 0.877 |
| Slew ratio, falling | 0.804 | 0.633 | 0.997 |

### Targets

The duty-cycle target comes from the Design review findings (First design review, R8). A tail in triode is reported and does not set the exit status. The spec rows are those of the to_cmos bench in `signoff/spandiff.limits.toml`, each with its worst value over the edges at each corner. A target missed only at a corner that is measured only says so and sets no exit status.

| Target | Limit | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C | Result |
|---|---|---|---|---|---|
| Duty cycle of the drawn converter | 48 to 52 % | 48.62 | 50.96 | 47.13 | met at the locked corners, missed at fast_1p32V_m40C (measured only) |
| Tail Vds/Vdsat, A high | at least 1 | 1.43 | 0.59 | 2.54 | missed, triode at slow_1p08V_125C |
| Tail Vds/Vdsat, A low | at least 1 | 2.64 | 1.46 | 4.00 | met |
| to_cmos_delay (to_cmos.delay_ps) | at most 180 ps | 113.9 ps | 128.7 ps | 105.1 ps | met |
| to_cmos_duty (to_cmos.duty_pct) | 45 to 55 % | 48.62 % | 50.96 % | 47.13 % | met |
| to_cmos_supply (to_cmos.supply_ua) | at most 250 uA | 189.3 uA | 175.8 uA | 217.4 uA | met |
| to_cmos_drive (to_cmos.slew_ratio) | at most 1 | 0.804 | 0.633 | 0.997 | met |
| to_cmos_delay_stretch (to_cmos.delay_ps) | at most 120 ps | 113.9 ps | 128.7 ps | 105.1 ps | missed (stretch row, gates nothing) |

The worst corners of the binding rows are to_cmos_delay at slow_1p08V_125C (128.7 ps), to_cmos_duty at fast_1p32V_m40C (47.13 %), to_cmos_supply at fast_1p32V_m40C (217.4 uA) and to_cmos_drive at fast_1p32V_m40C (0.997).

## Sizing rows

The edges of the converter are to be balanced to a duty cycle of 48 to 52 % before layout (Design review findings, First design review, R8, and Review of the converters and the routing over the rows, T1), and to_cmos_drive bounds the slew ratio at every corner. Each row of the table is a copy of the converter with the edits given, as width in um over fingers, every device at its drawn length, run in `benches/to_cmos.sp` at every corner. The review row takes the PMOS width of sg13g2_inv_4 and the NMOS width of sg13g2_inv_2. The large inverter row gives XM6 7.995 um in three fingers, since 8 um would put each finger at 2.667 um, off the 0.005 um grid that the netlist reader keeps. The layout column gives the width and area of the copy as drawn by `spandiff build`, or the message with which the build refuses it. The figures are those of the schematic netlists, which leave out the wiring capacitance of a layout.

| Row | Edits | Layout | typ_1p20V_25C duty (%) | typ_1p20V_25C delay rise (ps) | typ_1p20V_25C delay fall (ps) | typ_1p20V_25C slew ratio rise | typ_1p20V_25C slew ratio fall | typ_1p20V_25C supply (uA) | slow_1p08V_125C duty (%) | slow_1p08V_125C delay rise (ps) | slow_1p08V_125C delay fall (ps) | slow_1p08V_125C slew ratio rise | slow_1p08V_125C slew ratio fall | slow_1p08V_125C supply (uA) | fast_1p32V_m40C duty (%) | fast_1p32V_m40C delay rise (ps) | fast_1p32V_m40C delay fall (ps) | fast_1p32V_m40C slew ratio rise | fast_1p32V_m40C slew ratio fall | fast_1p32V_m40C supply (uA) | 48 to 52 % at every corner | to_cmos_drive (at most 1) at every corner |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| drawn | none | 17.28 um wide, 195.96 um² | 48.62 | 113.9 | 98.8 | 0.651 | 0.804 | 189.3 | 50.96 | 120.1 | 128.7 | 0.450 | 0.633 | 175.8 | 47.13 | 105.1 | 75.1 | 0.877 | 0.997 | 217.4 | no, at fast_1p32V_m40C | yes |
| review | XM6 4.48/2, XM7 1.48/1 | 16.80 um wide, 190.51 um² | 47.98 | 113.8 | 92.3 | 0.711 | 0.761 | 187.6 | 50.10 | 120.6 | 120.5 | 0.497 | 0.598 | 174.3 | 46.62 | 104.8 | 69.7 | 0.934 | 0.950 | 215.1 | no, at typ_1p20V_25C and fast_1p32V_m40C | yes |
| XM6 5.04 | XM6 5.04/2, XM7 1.48/1 | 16.80 um wide, 190.51 um² | 48.31 | 113.9 | 95.8 | 0.679 | 0.784 | 188.4 | 50.54 | 120.5 | 124.8 | 0.471 | 0.615 | 175.0 | 46.88 | 105.1 | 72.6 | 0.904 | 0.977 | 216.2 | no, at fast_1p32V_m40C | yes |
| XM6 5.04 XM7 1.3 | XM6 5.04/2, XM7 1.3/1 | 16.80 um wide, 190.51 um² | 48.73 | 112.1 | 98.1 | 0.672 | 0.832 | 188.0 | 51.04 | 118.8 | 128.1 | 0.466 | 0.673 | 174.6 | 47.28 | 103.0 | 74.5 | 0.893 | 1.020 | 215.3 | no, at fast_1p32V_m40C | no, at fast_1p32V_m40C |
| review XM7 1.1 | XM6 4.48/2, XM7 1.1/1 | 16.80 um wide, 190.51 um² | 48.91 | 109.8 | 97.7 | 0.695 | 0.889 | 186.8 | 51.25 | 116.9 | 128.3 | 0.485 | 0.753 | 173.6 | 47.51 | 100.3 | 74.1 | 0.911 | 1.061 | 213.2 | no, at fast_1p32V_m40C | no, at fast_1p32V_m40C |
| XM7 2.0 | XM7 2/1 | 17.28 um wide, 195.96 um² | 47.65 | 119.1 | 94.4 | 0.671 | 0.728 | 190.5 | 49.86 | 125.0 | 122.5 | 0.465 | 0.542 | 176.8 | 46.15 | 111.2 | 71.4 | 0.905 | 0.922 | 220.5 | no, at typ_1p20V_25C and fast_1p32V_m40C | yes |
| XM7 2.72 | XM7 2.72/1 | 17.28 um wide, 195.96 um² | 46.61 | 126.5 | 91.3 | 0.698 | 0.689 | 192.4 | 48.78 | 131.8 | 118.5 | 0.484 | 0.493 | 178.1 | 45.05 | 119.5 | 68.7 | 0.945 | 0.883 | 225.2 | no, at typ_1p20V_25C and fast_1p32V_m40C | yes |
| large inverter | XM6 7.995/3, XM7 2.72/1 | 17.28 um wide, 195.96 um² | 47.55 | 129.8 | 104.0 | 0.648 | 0.773 | 196.3 | 50.08 | 134.2 | 133.9 | 0.443 | 0.552 | 181.3 | 45.75 | 123.2 | 79.4 | 0.908 | 0.983 | 232.3 | no, at typ_1p20V_25C and fast_1p32V_m40C | yes |
| largest inverter | XM6 10/4, XM7 2.4/1 | 17.76 um wide, 201.40 um², over 200 um² | 48.63 | 129.8 | 114.9 | 0.619 | 0.849 | 197.8 | 51.44 | 133.6 | 146.9 | 0.417 | 0.610 | 182.4 | 46.71 | 122.9 | 88.7 | 0.885 | 1.067 | 234.5 | no, at fast_1p32V_m40C | no, at fast_1p32V_m40C |
| mirror 5/2 | XM4 5/2, XM5 5/2, XM7 2.2/1 | refused: net D: 2 risers bridged at y 6.835 um keep 1 Via1 cuts, too few for their 0.46 mA in any of the 12 placements tried | 47.98 | 115.2 | 93.8 | 0.666 | 0.717 | 189.6 | 50.32 | 120.3 | 122.4 | 0.461 | 0.533 | 175.1 | 46.37 | 108.3 | 70.7 | 0.899 | 0.908 | 220.5 | no, at typ_1p20V_25C and fast_1p32V_m40C | yes |
| pair 2.72 mirror 5/2 | XM1 2.72/1, XM2 2.72/1, XM4 5/2, XM5 5/2, XM7 2.72/1 | refused: net D: 2 risers bridged at y 6.835 um keep 1 Via1 cuts, too few for their 0.46 mA in any of the 12 placements tried | 47.40 | 124.4 | 97.4 | 0.676 | 0.717 | 185.7 | 49.70 | 131.0 | 127.2 | 0.471 | 0.521 | 168.8 | 45.80 | 116.7 | 73.8 | 0.913 | 0.913 | 218.4 | no, at typ_1p20V_25C and fast_1p32V_m40C | yes |
| pair 2.72 mirror 4/2 | XM1 2.72/1, XM2 2.72/1, XM4 4/2, XM5 4/2, XM6 4.5/2, XM7 2.2/1 | refused: net O: 2 risers bridged at y 6.835 um keep 1 Via1 cuts, too few for their 0.46 mA in any of the 12 placements tried | 48.28 | 112.3 | 94.2 | 0.696 | 0.712 | 180.9 | 50.59 | 119.2 | 124.4 | 0.490 | 0.538 | 163.6 | 46.71 | 104.6 | 70.7 | 0.915 | 0.897 | 210.8 | no, at fast_1p32V_m40C | yes |

The rows "drawn", "review", "XM6 5.04", "XM7 2.0", "XM7 2.72", "large inverter", "mirror 5/2", "pair 2.72 mirror 5/2" and "pair 2.72 mirror 4/2" keep to_cmos_drive (at most 1) at every corner in the schematic. No row keeps the duty cycle within 48 to 52 % at every corner. No row does both. The least worst slew ratio is that of "mirror 5/2", 0.908 at fast_1p32V_m40C. Of the rows that keep to_cmos_drive and leave the duty window, "drawn" comes nearest it, 0.87 points outside at fast_1p32V_m40C (47.13 %).

The build refuses the layout of "mirror 5/2", "pair 2.72 mirror 5/2" and "pair 2.72 mirror 4/2". The area of "largest inverter" is over the budget of 200 um².

## Other forms

Each form below is a netlist with the cell name and ports of the converter, run in the same bench at every corner and drawn with `spandiff build` in the same way as the sizing rows. The last column gives each instance that the form changes or adds, with its nets and its width in um over fingers.

| Form | Netlist | Holds | Changed or added instances |
|---|---|---|---|
| two inverters | `study/cml_to_cmos_two_inverter_form.spice` | the inputs of the pair swapped, so that O follows A, a small first inverter (XM6 and XM7) from O to N1 and a second (XM8 and XM9) from N1 to Y | XM1 NMOS O A_N tail VSS 4/2, XM2 NMOS D A tail VSS 4/2, XM6 PMOS N1 O VDD VDD 3/2, XM7 NMOS N1 O VSS VSS 0.9/1, XM8 PMOS Y N1 VDD VDD 2.5/1 (added), XM9 NMOS Y N1 VSS VSS 1.2/1 (added) |
| narrow pair | `study/cml_to_cmos_narrow_pair_form.spice` | the two-inverter form with XM1 and XM2 at 2.72 um in one finger | XM1 NMOS O A_N tail VSS 2.72/1, XM2 NMOS D A tail VSS 2.72/1, XM6 PMOS N1 O VDD VDD 3/2, XM7 NMOS N1 O VSS VSS 0.9/1, XM8 PMOS Y N1 VDD VDD 2.5/1 (added), XM9 NMOS Y N1 VSS VSS 1.2/1 (added) |
| feedback | `study/cml_to_cmos_feedback_form.spice` | the drawn cell with XM8, a PMOS from VDD to D whose gate is O, which pulls D up as O falls | XM8 PMOS D O VDD VDD 0.6/1 (added) |

| Form | Layout | typ_1p20V_25C duty (%) | typ_1p20V_25C delay rise (ps) | typ_1p20V_25C delay fall (ps) | typ_1p20V_25C slew ratio rise | typ_1p20V_25C slew ratio fall | typ_1p20V_25C supply (uA) | slow_1p08V_125C duty (%) | slow_1p08V_125C delay rise (ps) | slow_1p08V_125C delay fall (ps) | slow_1p08V_125C slew ratio rise | slow_1p08V_125C slew ratio fall | slow_1p08V_125C supply (uA) | fast_1p32V_m40C duty (%) | fast_1p32V_m40C delay rise (ps) | fast_1p32V_m40C delay fall (ps) | fast_1p32V_m40C slew ratio rise | fast_1p32V_m40C slew ratio fall | fast_1p32V_m40C supply (uA) | 48 to 52 % at every corner | to_cmos_drive (at most 1) at every corner |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| two inverters | 18.24 um wide, 206.84 um², over 200 um² | 52.09 | 116.1 | 138.3 | 0.529 | 0.628 | 206.2 | 49.94 | 160.1 | 160.6 | 0.511 | 0.582 | 188.5 | 53.20 | 86.1 | 119.5 | 0.551 | 0.698 | 235.0 | no, at typ_1p20V_25C and fast_1p32V_m40C | yes |
| narrow pair | 17.76 um wide, 201.40 um², over 200 um² | 51.82 | 120.9 | 140.0 | 0.530 | 0.625 | 200.1 | 49.63 | 167.0 | 164.1 | 0.512 | 0.581 | 179.8 | 52.94 | 89.9 | 120.3 | 0.554 | 0.692 | 229.1 | no, at fast_1p32V_m40C | yes |
| feedback | 16.80 um wide, 190.51 um² | 49.30 | 116.9 | 108.5 | 0.647 | 0.821 | 187.4 | 51.74 | 123.2 | 139.3 | 0.448 | 0.641 | 173.1 | 47.82 | 107.9 | 84.6 | 0.868 | 1.025 | 214.8 | no, at fast_1p32V_m40C | no, at fast_1p32V_m40C |

The forms "two inverters" and "narrow pair" keep to_cmos_drive (at most 1) at every corner in the schematic. No form keeps the duty cycle within 48 to 52 % at every corner. No form does both. The least worst slew ratio is that of "narrow pair", 0.692 at fast_1p32V_m40C. Of the forms that keep to_cmos_drive and leave the duty window, "narrow pair" comes nearest it, 0.94 points outside at fast_1p32V_m40C (52.94 %).

- The form "two inverters" gives a worst slew ratio of 0.698 at fast_1p32V_m40C (the drawn converter 0.997 at fast_1p32V_m40C), a worst delay of 160.6 ps at slow_1p08V_125C and a worst supply current of 235.0 uA at fast_1p32V_m40C, leaves the duty window at typ_1p20V_25C (52.09 %) and fast_1p32V_m40C (53.20 %) and meets every binding spec row in the schematic, and it draws 18.24 um wide, 206.84 um², over the budget of 200 um².
- The form "narrow pair" gives a worst slew ratio of 0.692 at fast_1p32V_m40C (the drawn converter 0.997 at fast_1p32V_m40C), a worst delay of 167.0 ps at slow_1p08V_125C and a worst supply current of 229.1 uA at fast_1p32V_m40C, leaves the duty window at fast_1p32V_m40C (52.94 %) and meets every binding spec row in the schematic, and it draws 17.76 um wide, 201.40 um², over the budget of 200 um².
- The form "feedback" gives a worst slew ratio of 1.025 at fast_1p32V_m40C (the drawn converter 0.997 at fast_1p32V_m40C), a worst delay of 139.3 ps at slow_1p08V_125C and a worst supply current of 214.8 uA at fast_1p32V_m40C, leaves the duty window at fast_1p32V_m40C (47.82 %) and misses to_cmos_drive at fast_1p32V_m40C in the schematic, and it draws 16.80 um wide, 190.51 um², within the budget of 200 um².
