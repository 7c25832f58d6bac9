# cml_to_cmos_1 operating-point study

`study/run_to_cmos_op.py` writes this file. This run is `study/run_to_cmos_op.py --jobs 4` on 2026-12-21 at 00:13 UTC with ngspice-45 and the PSP 103.6 models of the kit, 14 ngspice runs on 4 jobs in 31 s.

cml_to_cmos_1 turns a CML input into a CMOS output. An NMOS pair (XM1 and XM2) on an NMOS tail (XM3), whose gate is VBN from cml_bias_1, works into a PMOS current mirror, with XM4 as the diode on D and XM5 driving O. O follows A_N, and an inverter (XM6 and XM7) turns O into Y, so Y follows A. This study gives the DC operating point of the converter at the two corners of the specification, with cml_bias_1 feeding VBN, on the schematic `cells/cml_to_cmos_1.spice`. It also runs the bench `benches/to_cmos.sp` on the schematic netlists, for the drawn converter and for each output inverter of the sizing table. `study/buf_op.md` covers cml_buf_1 and `study/bias_op.md` the bias cell.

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

`benches/to_cmos.sp` drives the converter at 1 GHz through two cml_buf_1 stages. It measures the delay of each edge and the duty cycle of the converter that drives one sg13g2_buf_1 input plus 5 fF, and the supply current of that converter. A second converter drives four sg13g2_buf_1 inputs plus 5 fF, and its 10 to 90 % slew is divided by that of sg13g2_buf_1 driving the same load (slew ratio). The bench runs unchanged on `cells/cml_to_cmos_1.spice`, `cells/cml_buf_1.spice`, `cells/cml_bias_1.spice` and `build/extracted/sg13g2_buf_1.spice`, which `signoff extract signoff/spandiff.toml sg13g2_buf_1` writes.

Each run includes the model sections, VDD, the temperature and the fixed seed of one corner, in the header that `spandiff/char/spice.py` writes for the benches.

| Corner | MOS section | Resistor section | VDD (V) | Temperature (C) |
|---|---|---|---|---|
| typ_1p20V_25C | mos_tt | res_typ | 1.20 | 25 |
| slow_1p08V_125C | mos_ss | res_wcs | 1.08 | 125 |

## Running the study

You run the study from the top of the work tree, with `PDK_ROOT` set to the folder that holds `ihp-sg13g2`.

```
study/run_to_cmos_op.py --jobs 4
```

The driver reads the corners and the spec rows of the to_cmos bench from `signoff/spandiff.limits.toml`. It runs the operating-point deck and the bench at each corner, and the bench once more for each output inverter of the sizing table at each corner, up to `--jobs` ngspice at a time, each in batch mode with one thread. Each run has a folder of its own under the scratch folder (`build/study/to_cmos_op`, or `--scratch`), which keeps its deck and log. The copy of the converter for each inverter is written into the folder that holds its runs. The driver stops with status 1 when a file is missing, when ngspice fails, reports an error, leaves out a figure or prints a line that does not parse, and when the copy of the drawn inverter does not give the figures of the cell. It writes this file only when every run has finished, and exits with status 1 when the drawn converter misses the duty-cycle target or a binding spec row. The unit tests of the driver are in `tests/test_run_to_cmos_op.py`.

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

## Results

### Tail current

The tail of the converter has 14 fingers and that of cml_buf_1 28, of the same finger width and length. The table gives the tail of each converter in the operating-point deck and of the buffer beside it.

| Copy | typ_1p20V_25C tail (uA) | typ_1p20V_25C Vds (V) | typ_1p20V_25C Vdsat (V) | typ_1p20V_25C region | slow_1p08V_125C tail (uA) | slow_1p08V_125C Vds (V) | slow_1p08V_125C Vdsat (V) | slow_1p08V_125C region |
|---|---|---|---|---|---|---|---|---|
| Converter, A high | 146.7 | 0.207 | 0.144 | saturation | 126.2 | 0.103 | 0.167 | triode |
| Converter, A low | 187.5 | 0.381 | 0.144 | saturation | 172.5 | 0.250 | 0.167 | saturation |
| Converter, inputs at common mode | 177.9 | 0.339 | 0.144 | saturation | 165.4 | 0.223 | 0.167 | saturation |
| cml_buf_1, static, as measured | 399.9 | 0.437 | 0.144 | saturation | 377.2 | 0.313 | 0.167 | saturation |
| cml_buf_1 scaled by 14/28 fingers | 200.0 |  |  |  | 188.6 |  |  |  |

With A low the converter tail is 93.8 % of the scaled buffer tail at typ_1p20V_25C and 91.5 % at slow_1p08V_125C. With A high the converter tail is 73.4 % of the scaled buffer tail at typ_1p20V_25C and 66.9 % at slow_1p08V_125C. VBN is 0.494 V at typ_1p20V_25C and 0.496 V at slow_1p08V_125C.

The pair shares the tail current as below. With no DC load on O, XM1 carries only the current that XM5 mirrors from XM2. With A high both halves therefore conduct, and the tail node falls.

| State | typ_1p20V_25C XM1 (uA) | typ_1p20V_25C XM2 (uA) | slow_1p08V_125C XM1 (uA) | slow_1p08V_125C XM2 (uA) |
|---|---|---|---|---|
| A high | 80.8 | 65.9 | 68.6 | 57.5 |
| A low | 4.9 | 182.6 | 10.1 | 162.4 |

### Mirror output

The mirror output O, the diode node D, the output Y and the supply current of each converter in each output state:

| Figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| O with A high (V) | 0.227 | 0.125 |
| O with A low (V) | 1.196 | 1.069 |
| O swing (V) | 0.969 | 0.944 |
| D with A high (V) | 0.617 | 0.494 |
| D with A low (V) | 0.495 | 0.359 |
| Y with A high (V) | 1.200 | 1.080 |
| Y with A low (V) | 0.000 | 0.000 |
| Supply with A high (uA) | 146.8 | 126.2 |
| Supply with A low (uA) | 187.5 | 172.5 |

### Devices at the input common mode

With A and A_N at VDD minus 0.19 V each device of XCM works as below. The Vds of a PMOS is a magnitude. The inverter sits at its switching point only if O does, and the second table gives where O and Y sit.

| Device | typ_1p20V_25C Vds (V) | typ_1p20V_25C Vdsat (V) | typ_1p20V_25C Vds/Vdsat | slow_1p08V_125C Vds (V) | slow_1p08V_125C Vdsat (V) | slow_1p08V_125C Vds/Vdsat |
|---|---|---|---|---|---|---|
| XM1 | 0.247 | 0.203 | 1.22 | 0.229 | 0.221 | 1.04 |
| XM2 | 0.247 | 0.203 | 1.22 | 0.229 | 0.221 | 1.04 |
| XM3 | 0.339 | 0.144 | 2.36 | 0.223 | 0.167 | 1.34 |
| XM4 | 0.614 | 0.220 | 2.79 | 0.627 | 0.249 | 2.51 |
| XM5 | 0.614 | 0.220 | 2.79 | 0.627 | 0.249 | 2.51 |
| XM6 | 0.062 | 0.210 | 0.29 | 0.011 | 0.239 | 0.05 |
| XM7 | 1.138 | 0.178 | 6.38 | 1.069 | 0.157 | 6.83 |

| Figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| O (V) | 0.586 | 0.453 |
| D (V) | 0.586 | 0.453 |
| Y (V) | 1.138 | 1.069 |
| Y in percent of VDD | 94.8 | 98.9 |
| Tail current (uA) | 177.9 | 165.4 |
| Supply current (uA) | 210.3 | 172.0 |

### Timing at 1 GHz

`benches/to_cmos.sp` on the schematic netlists, with the drawn inverter:

| Figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| Delay, rising edge (ps) | 114.4 | 123.9 |
| Delay, falling edge (ps) | 99.1 | 131.6 |
| Duty cycle (%) | 48.60 | 50.88 |
| Supply current (uA) | 188.5 | 171.4 |
| Converter slew, rising (ps) | 78.1 | 83.1 |
| Converter slew, falling (ps) | 68.7 | 88.5 |
| sg13g2_buf_1 slew, rising (ps) | 119.4 | 178.6 |
| sg13g2_buf_1 slew, falling (ps) | 85.1 | 136.6 |
| Slew ratio, rising | 0.654 | 0.465 |
| Slew ratio, falling | 0.807 | 0.648 |

### Targets

The duty-cycle target comes from the Design review findings (First design review, R8). A tail in triode is reported and does not set the exit status. The spec rows are those of the to_cmos bench in `signoff/spandiff.limits.toml`, each with its worst value over the edges at each corner.

| Target | Limit | typ_1p20V_25C | slow_1p08V_125C | Result |
|---|---|---|---|---|
| Duty cycle of the drawn converter | 48 to 52 % | 48.60 | 50.88 | met |
| Tail Vds/Vdsat, A high | at least 1 | 1.44 | 0.62 | missed, triode at slow_1p08V_125C |
| Tail Vds/Vdsat, A low | at least 1 | 2.65 | 1.50 | met |
| to_cmos_delay (to_cmos.delay_ps) | at most 180 ps | 114.4 ps | 131.6 ps | met |
| to_cmos_duty (to_cmos.duty_pct) | 45 to 55 % | 48.60 % | 50.88 % | met |
| to_cmos_supply (to_cmos.supply_ua) | at most 250 uA | 188.5 uA | 171.4 uA | met |
| to_cmos_drive (to_cmos.slew_ratio) | at most 1 | 0.807 | 0.648 | met |
| to_cmos_delay_stretch (to_cmos.delay_ps) | at most 120 ps | 114.4 ps | 131.6 ps | missed (stretch row, gates nothing) |

The worst corners of the binding rows are to_cmos_delay at slow_1p08V_125C (131.6 ps), to_cmos_duty at typ_1p20V_25C (48.60 %), to_cmos_supply at typ_1p20V_25C (188.5 uA) and to_cmos_drive at typ_1p20V_25C (0.807).

## Output inverter sizing

The edges of the converter are to be balanced to a duty cycle of 48 to 52 % at both corners before layout (Design review findings, First design review, R8, and Review of the converters and the routing over the rows, T1). The table gives the output inverters that this study compares. Each row is a copy of the converter with XM6 and XM7 at the sizes given, at their drawn lengths and with XM7 in 1 finger, run in `benches/to_cmos.sp` at every corner. The review sizing takes the PMOS width of sg13g2_inv_4 and the NMOS width of sg13g2_inv_2.

| XM6 w (um) | XM6 ng | XM7 w (um) | Note | typ_1p20V_25C duty (%) | typ_1p20V_25C delay rise (ps) | typ_1p20V_25C delay fall (ps) | typ_1p20V_25C slew ratio rise | typ_1p20V_25C slew ratio fall | typ_1p20V_25C supply (uA) | slow_1p08V_125C duty (%) | slow_1p08V_125C delay rise (ps) | slow_1p08V_125C delay fall (ps) | slow_1p08V_125C slew ratio rise | slow_1p08V_125C slew ratio fall | slow_1p08V_125C supply (uA) | 48 to 52 % at every corner |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 4.48 | 2 | 1.48 | review sizing | 47.96 | 114.3 | 92.6 | 0.714 | 0.764 | 186.9 | 50.00 | 124.3 | 123.3 | 0.514 | 0.612 | 169.9 | no |
| 5.04 | 2 | 1.48 |  | 48.29 | 114.4 | 96.1 | 0.682 | 0.787 | 187.6 | 50.45 | 124.2 | 127.7 | 0.487 | 0.630 | 170.6 | yes |
| 5.04 | 2 | 1.3 |  | 48.71 | 112.6 | 98.4 | 0.674 | 0.836 | 187.2 | 50.96 | 122.4 | 131.0 | 0.481 | 0.687 | 170.3 | yes |
| 4.48 | 2 | 1.1 |  | 48.90 | 110.3 | 98.0 | 0.698 | 0.892 | 186.0 | 51.18 | 120.5 | 131.2 | 0.502 | 0.766 | 169.3 | yes |
| 5.61 | 3 | 1.48 | drawn | 48.60 | 114.4 | 99.1 | 0.654 | 0.807 | 188.5 | 50.88 | 123.9 | 131.6 | 0.465 | 0.648 | 171.4 | yes |

Read from the table, the rows that keep the duty cycle within 48 to 52 % at every corner are XM6 5.04/ng2 with XM7 1.48, XM6 5.04/ng2 with XM7 1.3, XM6 4.48/ng2 with XM7 1.1 and XM6 5.61/ng3 with XM7 1.48.
