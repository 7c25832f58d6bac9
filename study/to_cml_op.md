# cmos_to_cml_1 operating-point study

`study/run_to_cml_op.py` writes this file. This run is `study/run_to_cml_op.py --jobs 3` on 2026-12-21 at 08:57 UTC with ngspice-45 and the PSP 103.6 models of the kit, 12 ngspice runs on 3 jobs in 103 s.

cmos_to_cml_1 turns a CMOS input A into a CML output pair. A is driven by an sg13g2_buf_1 and goes straight to the gate of XM5 in the pre-stage, a pair that compares A against the reference R on the gate of XM6. The pair runs on the tail XM7 with rppd loads XR1 and XR2 on P_N and P, and puts P and P_N at the common mode that the output stage needs. XM11 sinks a current set by VBN through XR5, and R sits below VDD by the drop across XR5, about 0.3 V. The output stage is the pair XM8 and XM9 on the tail XM10 with rppd loads XR3 and XR4, and drives Y and Y_N. Every tail and XM11 take their gate from VBN. P and Y follow A. This study gives the DC operating point of the converter in both logic states and its behaviour during an input edge at every corner, with cml_bias_1 feeding VBN, on the schematic `cells/cmos_to_cml_1.spice`. It also runs the bench `benches/to_cml.sp` on the schematic netlists, and sets the drawn form beside the first form of the converter, which had an input inverter and a driver in place of the reference. The cml_buf_1 operating-point study covers the buffer, and the cml_bias_1 operating-point study the bias cell.

## Sizes

The sizes are read from the cell file on each run.

| Instance | Device | Nets | w (um) | l (um) | ng | Finger (um) |
|---|---|---|---|---|---|---|
| XM5 | sg13_lv_nmos | P_N A ptail VSS | 2 | 0.13 | 1 | 2 |
| XM6 | sg13_lv_nmos | P R ptail VSS | 2.72 | 0.13 | 1 | 2.72 |
| XM7 | sg13_lv_nmos | ptail VBN VSS VSS | 21.76 | 0.13 | 8 | 2.72 |
| XR1 | rppd | VDD P_N VDD | 0.5 | 5 |  |  |
| XR2 | rppd | VDD P VDD | 0.5 | 5 |  |  |
| XM11 | sg13_lv_nmos | R VBN VSS VSS | 21.76 | 0.13 | 8 | 2.72 |
| XR5 | rppd | VDD R VDD | 0.5 | 3 |  |  |
| XM8 | sg13_lv_nmos | Y_N P tail VSS | 5.44 | 0.13 | 2 | 2.72 |
| XM9 | sg13_lv_nmos | Y P_N tail VSS | 5.44 | 0.13 | 2 | 2.72 |
| XM10 | sg13_lv_nmos | tail VBN VSS VSS | 43.52 | 0.13 | 16 | 2.72 |
| XR3 | rppd | VDD Y_N VDD | 0.5 | 3.6 |  |  |
| XR4 | rppd | VDD Y VDD | 0.5 | 3.6 |  |  |

## Testbench

`study/to_cml_op.sp` holds four copies of the converter. The deck includes a copy of the converter in which the sources of XM7, XM10 and XM11 are on ports of their own. The copy is written into the scratch folder and the cell file is not changed.

| Instance | Input | Purpose |
|---|---|---|
| XHIGH | A at VDD | DC operating point with A high (P and Y high) |
| XLOW | A at 0 V | DC operating point with A low (P and Y low) |
| XEDGE | 1 GHz square wave through two sg13g2_buf_1 | transient over the third rising and falling input edges |
| XIDLE | A at 0 V | idle converter on the VBN net of XEDGE |

XHIGH and XLOW share one cml_bias_1 (XBIAS) and have no load on their outputs. Each has a supply of its own, and the sources of XM7, XM10 and XM11 go to grounds of their own, whose 0 V sources carry the currents of those devices alone. XEDGE is driven and loaded as the converter in `benches/to_cml.sp`, with one cml_buf_1 plus 5 fF on each output, and has a cml_bias_1 of its own (XBIASEDGE). That bias cell also feeds XIDLE, loaded in the same way, as the bench holds a second converter idle during the edges. The tails kick VBN at each edge, and the kick depends on the gate capacitance that VBN carries. The tail currents of XEDGE are the channel currents of XM7 and XM10 (ids of the PSP model), which leave out the current that charges the tail nodes.

`benches/to_cml.sp` runs unchanged on `cells/cmos_to_cml_1.spice`, `cells/cml_buf_1.spice`, `cells/cml_bias_1.spice` and `build/extracted/sg13g2_buf_1.spice`, which `signoff extract signoff/spandiff.toml sg13g2_buf_1` writes. Every sg13g2_buf_1 is that extracted netlist, as in the characteriser, in all three decks. `signoff sim` with `--schematic` takes the kit's schematic of sg13g2_buf_1 instead, whose A pin draws more charge, so that command gives a lower cin_ratio.

`study/to_cml_forms.sp` drives and loads one form of the converter as the bench does and measures it in the same way, except that the tail current is the channel current of XM10 of the converter itself. The bench reads its tail current from a copy of the drawn XM10 with 16 fingers, which would not match the 14 fingers of the first form. The deck runs once on the cell file and once on a copy of `study/cmos_to_cml_inverter_form.spice` in the scratch folder.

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
study/run_to_cml_op.py --jobs 3
```

The driver reads the corners and the spec rows of the to_cml bench from `signoff/spandiff.limits.toml`, the corners measured beside them from `signoff/measured_corners.toml` (`--measured`, or an empty name for none), and the device sizes from the cell file. At each corner it runs the operating-point deck, the bench and the deck of the two forms, up to `--jobs` ngspice at a time, each in batch mode with one thread. Each run has a folder of its own under the scratch folder (`build/study/to_cml_op`, or `--scratch`), which keeps its deck, its log and the waveforms. The driver stops with status 1 when a file is missing, when ngspice fails, reports an error, leaves out a figure or prints a line that does not parse, and when the figures of a run disagree with each other. It writes this file only when every run has finished, and exits with status 1 when the drawn converter misses the crossing target or a binding spec row at a locked corner. The first form gates nothing. The unit tests of the driver are in `tests/test_run_to_cml_op.py`.

## Figures

| Figure | Definition |
|---|---|
| sink current | DC current in the source of XM7 (pre-stage tail), XM10 (output-stage tail) or XM11 (reference), carried by its own 0 V source |
| Vds | DC voltage of node ptail, tail or R |
| Vdsat | drain saturation voltage (vdss of the PSP model at the operating point) |
| region | triode where Vds is below Vdsat, saturation otherwise |
| Vgs - Vth | gate overdrive of XM5 or XM6 (vgt of the PSP model), negative below threshold |
| off share | channel current of the pair device that is to be off, over that of both (XM6 with A high, XM5 with A low) |
| R over the floor | with A low, XM7 Vds minus its Vdsat, which is R less the Vgs of XM6 and the Vdsat of XM7 |
| pre-stage swing | P with A high minus P with A low, and P_N with A low minus P_N with A high |
| output swing | Y with A high minus Y with A low, and Y_N with A low minus Y_N with A high |
| edge window | from the control edge that starts an input edge to the next control edge, 500 ps (2 to 2.5 ns for the rising edge of A, 2.5 to 3 ns for the falling edge) |
| crossing | (P + P_N)/2 where P minus P_N crosses zero in the edge window |
| settled tail current | channel current of the tail at the start of the edge window |
| least tail current | least channel current of the tail in the edge window, over its settled current |
| output common mode | (Y + Y_N)/2 in the edge window, least and greatest |
| delay | from the half-supply crossing of A to the differential crossing of Y and Y_N, each edge |
| skew | time between Y and Y_N crossing their own DC common modes, each edge |
| swing | DC single-ended swing of Y and of Y_N |
| high drop and common mode | bench, VDD minus the DC high level, and the DC common mode, of Y and of Y_N |
| tail dip | least current of XM10 from each input edge to the next, over its DC current in the state before the edge. The bench reads a copy of XM10 that follows the tail node and VBN, and the deck of the forms reads XM10 itself. |
| cin_ratio | charge drawn by A along a 2 ns ramp over that drawn by the A pin of sg13g2_buf_1 loaded by 5 fF |
| supply current | current of the converter supply, averaged over two periods at 1 GHz |

## Results

### Tail and reference currents

The DC current and bias of each current sink in XHIGH and XLOW. VBN is 0.494 V at typ_1p20V_25C, 0.499 V at slow_1p08V_125C and 0.476 V at fast_1p32V_m40C.

| Device | State | typ_1p20V_25C current (uA) | typ_1p20V_25C Vds (V) | typ_1p20V_25C Vdsat (V) | typ_1p20V_25C region | slow_1p08V_125C current (uA) | slow_1p08V_125C Vds (V) | slow_1p08V_125C Vdsat (V) | slow_1p08V_125C region | fast_1p32V_m40C current (uA) | fast_1p32V_m40C Vds (V) | fast_1p32V_m40C Vdsat (V) | fast_1p32V_m40C region |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XM7, pre-stage tail | A high | 114.5 | 0.433 | 0.144 | saturation | 111.4 | 0.304 | 0.168 | saturation | 126.1 | 0.561 | 0.129 | saturation |
| XM7, pre-stage tail | A low | 90.3 | 0.250 | 0.144 | saturation | 79.0 | 0.115 | 0.168 | triode | 105.5 | 0.382 | 0.129 | saturation |
| XM10, output-stage tail | A high | 231.8 | 0.444 | 0.144 | saturation | 226.3 | 0.316 | 0.168 | saturation | 253.7 | 0.567 | 0.129 | saturation |
| XM10, output-stage tail | A low | 236.5 | 0.462 | 0.144 | saturation | 233.3 | 0.340 | 0.168 | saturation | 257.9 | 0.586 | 0.129 | saturation |
| XM11, reference | A high | 171.3 | 0.915 | 0.144 | saturation | 173.6 | 0.761 | 0.168 | saturation | 176.5 | 1.054 | 0.129 | saturation |
| XM11, reference | A low | 171.3 | 0.915 | 0.144 | saturation | 173.6 | 0.761 | 0.168 | saturation | 176.5 | 1.054 | 0.129 | saturation |

### Levels and swings

The DC level of the reference, the pre-stage tail node, the internal nodes and the outputs in each logic state, the pre-stage and output swings and the supply current of one converter, which includes its reference branch:

| Figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| R with A high (V) | 0.915 | 0.761 | 1.054 |
| ptail with A high (V) | 0.433 | 0.304 | 0.561 |
| P_N with A high (V) | 0.914 | 0.771 | 1.040 |
| P with A high (V) | 1.179 | 1.057 | 1.295 |
| Y_N with A high (V) | 0.768 | 0.617 | 0.893 |
| Y with A high (V) | 1.176 | 1.050 | 1.296 |
| R with A low (V) | 0.915 | 0.761 | 1.054 |
| ptail with A low (V) | 0.250 | 0.115 | 0.382 |
| P_N with A low (V) | 1.200 | 1.080 | 1.320 |
| P with A low (V) | 0.958 | 0.845 | 1.065 |
| Y_N with A low (V) | 1.163 | 1.019 | 1.294 |
| Y with A low (V) | 0.771 | 0.633 | 0.887 |
| P swing (V) | 0.221 | 0.213 | 0.230 |
| P_N swing (V) | 0.286 | 0.309 | 0.280 |
| Y swing (V) | 0.405 | 0.417 | 0.408 |
| Y_N swing (V) | 0.395 | 0.402 | 0.401 |
| Supply with A high (uA) | 517.6 | 511.3 | 556.4 |
| Supply with A low (uA) | 498.1 | 485.9 | 540.0 |

### Steering of the pre-stage

With A high the pre-stage steers fully when A stands far enough above R that XM6 is below its threshold, and its off share shows what XM6 still carries. With A low XM5 is far below its threshold, and R must lift the source of XM6 far enough that XM7 keeps its Vdsat. A negative R over the floor puts XM7 in triode, where it carries less than with A high.

| Figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| A high: A minus R (V) | 0.285 | 0.319 | 0.266 |
| A high: XM6 Vgs - Vth (V) | -0.006 | -0.025 | 0.025 |
| A high: XM6 off share (%) | 6.92 | 6.79 | 8.12 |
| A low: XM6 Vgs - Vth (V) | 0.194 | 0.182 | 0.219 |
| A low: XM5 Vgs - Vth (V) | -0.725 | -0.584 | -0.838 |
| A low: XM5 off share (%) | 2e-08 | 2.4e-05 | 6.4e-12 |
| A low: R over the floor (V) | 0.106 | -0.052 | 0.253 |
| XM7 current, A low over A high | 0.789 | 0.709 | 0.837 |

### Input edges

XEDGE over the third rising and falling edges of A. P and P_N are the inputs of the output stage, and their crossing sets how far the tail node of XM10 falls while both halves conduct. R has no capacitor of its own, and an edge of A reaches it through the gate capacitance of XM6, so the table gives its range as well.

| Figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| P and P_N crossing, rising edge (V) | 1.041 | 0.914 | 1.161 |
| P and P_N crossing, falling edge (V) | 1.086 | 0.970 | 1.196 |
| XM7 settled, rising edge (uA) | 90.3 | 79.0 | 105.5 |
| XM7 least, rising edge (uA) | 89.8 | 78.4 | 105.0 |
| XM7 least over settled, rising edge | 0.994 | 0.992 | 0.995 |
| XM7 settled, falling edge (uA) | 116.8 | 113.6 | 128.4 |
| XM7 least, falling edge (uA) | 87.0 | 76.7 | 101.1 |
| XM7 least over settled, falling edge | 0.745 | 0.676 | 0.788 |
| XM10 settled, rising edge (uA) | 236.3 | 232.9 | 257.8 |
| XM10 least, rising edge (uA) | 219.1 | 214.2 | 241.0 |
| XM10 least over settled, rising edge | 0.927 | 0.920 | 0.935 |
| XM10 settled, falling edge (uA) | 236.4 | 230.6 | 258.2 |
| XM10 least, falling edge (uA) | 224.8 | 224.3 | 243.6 |
| XM10 least over settled, falling edge | 0.951 | 0.972 | 0.943 |
| Output common mode, least, rising edge (V) | 0.951 | 0.814 | 1.071 |
| Output common mode, greatest, rising edge (V) | 1.000 | 0.859 | 1.124 |
| Output common mode, range, rising edge (mV) | 49.7 | 44.8 | 52.6 |
| Output common mode, least, falling edge (V) | 0.963 | 0.822 | 1.085 |
| Output common mode, greatest, falling edge (V) | 0.984 | 0.835 | 1.112 |
| Output common mode, range, falling edge (mV) | 20.8 | 13.0 | 27.2 |
| R, least, rising edge (V) | 0.910 | 0.756 | 1.050 |
| R, greatest, rising edge (V) | 0.925 | 0.770 | 1.065 |
| R, range, rising edge (mV) | 14.6 | 14.1 | 15.4 |
| R, least, falling edge (V) | 0.896 | 0.744 | 1.033 |
| R, greatest, falling edge (V) | 0.921 | 0.765 | 1.060 |
| R, range, falling edge (mV) | 24.6 | 21.7 | 27.3 |

### Timing at 1 GHz

`benches/to_cml.sp` on the schematic netlists:

| Figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| Delay, rising edge (ps) | 75.1 | 82.0 | 70.1 |
| Delay, falling edge (ps) | 70.3 | 74.0 | 65.4 |
| Skew, rising edge (ps) | 11.7 | 13.5 | 9.6 |
| Skew, falling edge (ps) | 1.1 | 2.5 | 1.1 |
| Tail dip, rising edge | 0.924 | 0.917 | 0.931 |
| Tail dip, falling edge | 0.967 | 0.988 | 0.957 |
| Swing, Y (V) | 0.405 | 0.417 | 0.408 |
| Swing, Y_N (V) | 0.395 | 0.402 | 0.401 |
| High drop, Y (V) | 0.024 | 0.030 | 0.024 |
| High drop, Y_N (V) | 0.037 | 0.061 | 0.026 |
| Common mode, Y (V) | 0.973 | 0.841 | 1.092 |
| Common mode, Y_N (V) | 0.966 | 0.818 | 1.093 |
| DC tail current, A low (uA) | 236.5 | 233.3 | 257.9 |
| DC tail current, A high (uA) | 231.8 | 226.3 | 253.7 |
| Supply current (uA) | 507.5 | 498.5 | 547.3 |
| Input capacitance of A (fF) | 2.772 | 2.758 | 2.808 |
| Input capacitance of sg13g2_buf_1 A (fF) | 2.639 | 2.550 | 2.733 |
| cin_ratio | 1.050 | 1.081 | 1.028 |
| sg13g2_buf_1 delay, rising (ps) | 69.0 | 111.4 | 44.8 |
| sg13g2_buf_1 delay, falling (ps) | 68.0 | 109.6 | 44.1 |
| sg13g2_buf_1 supply current (uA) | 19.02 | 17.02 | 21.10 |

### Targets

The crossing target comes from the first design review, R3, and applies at the corners of process ss. A value in parentheses is given for comparison and judged against nothing. A current sink in triode is reported and does not set the exit status. The spec rows are those of the to_cml bench in `signoff/spandiff.limits.toml`, each with its worst value over the edges or outputs at each corner. A row missed only at a corner that is measured only says so and sets no exit status. The to_cml_toggle rows belong to a bench of their own, which this study does not run.

| Target | Limit | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C | Result |
|---|---|---|---|---|---|
| Crossing of P and P_N, lower edge, at slow_1p08V_125C | above 0.85 V | (1.041) | 0.914 | (1.161) | met |
| XM7 Vds/Vdsat, A high | at least 1 | 3.01 | 1.81 | 4.35 | met |
| XM7 Vds/Vdsat, A low | at least 1 | 1.74 | 0.69 | 2.97 | missed, triode at slow_1p08V_125C |
| XM10 Vds/Vdsat, A high | at least 1 | 3.08 | 1.88 | 4.40 | met |
| XM10 Vds/Vdsat, A low | at least 1 | 3.21 | 2.02 | 4.55 | met |
| XM11 Vds/Vdsat, A high | at least 1 | 6.34 | 4.53 | 8.14 | met |
| XM11 Vds/Vdsat, A low | at least 1 | 6.34 | 4.53 | 8.14 | met |
| to_cml_delay (to_cml.delay_ps) | at most 250 ps | 75.1 ps | 82.0 ps | 70.1 ps | met |
| to_cml_delay_typ (to_cml.delay_ps) | at most 170 ps | 75.1 ps |  |  | met |
| to_cml_skew (to_cml.skew_ps) | at most 25 ps | 11.7 ps | 13.5 ps | 9.6 ps | met |
| to_cml_swing (to_cml.swing_v) | 0.34 to 0.46 V | 0.395 V | 0.417 V | 0.408 V | met |
| to_cml_tail_dip (to_cml.tail_dip) | at least 0.8 | 0.924 | 0.917 | 0.931 | met |
| to_cml_load (to_cml.cin_ratio) | at most 1.5 | 1.050 | 1.081 | 1.028 | met |
| to_cml_delay_stretch (to_cml.delay_ps) | at most 130 ps | 75.1 ps | 82.0 ps | 70.1 ps | met (stretch row, gates nothing) |

The worst corners of the binding rows are to_cml_delay at slow_1p08V_125C (82.0 ps), to_cml_delay_typ at typ_1p20V_25C (75.1 ps), to_cml_skew at slow_1p08V_125C (13.5 ps), to_cml_swing at slow_1p08V_125C (0.417 V), to_cml_tail_dip at slow_1p08V_125C (0.917) and to_cml_load at slow_1p08V_125C (1.081).

## The two forms side by side

The first form drove XM5 and XM6 rail to rail from D and D_N, the outputs of an input inverter (XM1 and XM2) and a driver (XM3 and XM4). Its netlist is kept in `study/cmos_to_cml_inverter_form.spice`, with the sizes below.

| Instance | Device | Nets | w (um) | l (um) | ng | Finger (um) |
|---|---|---|---|---|---|---|
| XM1 | sg13_lv_nmos | D_N A VSS VSS | 0.64 | 0.13 | 1 | 0.64 |
| XM2 | sg13_lv_pmos | D_N A VDD VDD | 1 | 0.13 | 1 | 1 |
| XM3 | sg13_lv_nmos | D D_N VSS VSS | 0.55 | 0.13 | 1 | 0.55 |
| XM4 | sg13_lv_pmos | D D_N VDD VDD | 0.84 | 0.13 | 1 | 0.84 |
| XM5 | sg13_lv_nmos | P_N D ptail VSS | 1 | 0.13 | 1 | 1 |
| XM6 | sg13_lv_nmos | P D_N ptail VSS | 1 | 0.13 | 1 | 1 |
| XM7 | sg13_lv_nmos | ptail VBN VSS VSS | 21.76 | 0.13 | 8 | 2.72 |
| XR1 | rppd | VDD P_N VDD | 0.5 | 5 |  |  |
| XR2 | rppd | VDD P VDD | 0.5 | 5 |  |  |
| XM8 | sg13_lv_nmos | Y_N P tail VSS | 4 | 0.13 | 2 | 2 |
| XM9 | sg13_lv_nmos | Y P_N tail VSS | 4 | 0.13 | 2 | 2 |
| XM10 | sg13_lv_nmos | tail VBN VSS VSS | 38.08 | 0.13 | 14 | 2.72 |
| XR3 | rppd | VDD Y_N VDD | 0.5 | 4 |  |  |
| XR4 | rppd | VDD Y VDD | 0.5 | 4 |  |  |

`study/to_cml_forms.sp` gives the figures below for each form on the schematic netlists. The tail dip is read from XM10 of each form, and the input capacitance from the same kind of ramp as in the bench.

| Figure | typ_1p20V_25C drawn form | typ_1p20V_25C first form | slow_1p08V_125C drawn form | slow_1p08V_125C first form | fast_1p32V_m40C drawn form | fast_1p32V_m40C first form |
|---|---|---|---|---|---|---|
| Delay, rising edge (ps) | 75.0 | 102.4 | 81.8 | 137.8 | 70.1 | 82.8 |
| Delay, falling edge (ps) | 70.7 | 109.9 | 74.4 | 142.8 | 65.8 | 88.7 |
| Skew, rising edge (ps) | 11.6 | 2.7 | 13.5 | 0.5 | 9.6 | 3.6 |
| Skew, falling edge (ps) | 1.1 | 4.2 | 2.6 | 3.3 | 1.2 | 4.1 |
| Swing, Y (V) | 0.405 | 0.385 | 0.417 | 0.397 | 0.408 | 0.391 |
| Swing, Y_N (V) | 0.395 | 0.385 | 0.402 | 0.397 | 0.401 | 0.391 |
| XM10 DC current, A low (uA) | 236.5 | 201.6 | 233.3 | 196.9 | 257.9 | 221.3 |
| XM10 DC current, A high (uA) | 231.8 | 201.6 | 226.3 | 196.9 | 253.7 | 221.3 |
| Tail dip of XM10, rising edge | 0.926 | 0.949 | 0.918 | 0.966 | 0.935 | 0.946 |
| Tail dip of XM10, falling edge | 0.970 | 0.946 | 0.991 | 0.954 | 0.960 | 0.945 |
| Input capacitance of A (fF) | 2.769 | 3.300 | 2.758 | 3.131 | 2.807 | 3.481 |
| Input capacitance of sg13g2_buf_1 A (fF) | 2.639 | 2.639 | 2.550 | 2.550 | 2.733 | 2.733 |
| cin_ratio | 1.049 | 1.251 | 1.082 | 1.228 | 1.027 | 1.274 |
| Supply current (uA) | 507.6 | 310.2 | 498.7 | 295.5 | 547.3 | 344.7 |
