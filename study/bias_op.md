# cml_bias_1 operating-point study

cml_bias_1 sets VBN, the tail gate of cml_buf_1. This study gives the operating point and the start-up of the bias cell at the two corners of the specification, with one cml_buf_1 on VBN, on the schematics `cells/cml_bias_1.spice` and `cells/cml_buf_1.spice`. `study/run_bias_op.py` writes this file on each run.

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

The reference current is the drop across XR1 divided by its resistance, and that drop is the difference between the gate-source voltages of XMP1 and XMP2. XMP2 works in moderate inversion (gm/Id 16.5 /V at the typical corner and 13.3 /V at the slow one). In weak inversion the difference would follow absolute temperature, which rises by 33.5 % from the typical to the slow corner. Here the drop changes by +11.6 % and XR1 by +11.9 %, so the reference current changes by -0.2 %. The tail current changes by -5.7 %, and the table splits that change along the copy from XMN1 to the tail.

| Current ratio | typ_1p20V_25C | slow_1p08V_125C | Change |
|---|---|---|---|
| XMNS against XMN1 (mirror of nb) | 3.011 | 2.810 | -6.7 % |
| XMNT against XMNS (XMNP against XMNQ) | 2.256 | 2.282 | +1.2 % |
| Buffer tail against XMNT | 3.999 | 4.004 | +0.1 % |
| Reference current (uA) | 14.72 | 14.69 | -0.2 % |
| Tail current (uA) | 399.9 | 377.2 | -5.7 % |

XMNS has its drain at TR (0.436 V at the typical corner and 0.313 V at the slow one), while XMN1 has its drain at nb (0.429 V and 0.445 V).

## Testbench

`study/bias_op.sp` holds one cml_bias_1 (XBIAS) and one cml_buf_1 (XDUT) on VBN. A is at VDD and A_N 0.38 V below it, and both inputs follow VDD. The buffer has a ground of its own, whose 0 V source carries the tail current, and the bias cell has a VDD lead of its own. The deck includes a copy of cml_bias_1 in which the sources of XMN1, XMNS and XMNT are on ports of their own, so 0 V sources carry their currents without device-current probes. The copy is written into the run folder and the cell file is not changed. The swing is V(Y) minus V(Y_N), which is what each output swings between the two states of the buffer.

The operating point is taken with VDD held at the corner's supply. A transient then ramps VDD from 0 in 100 ns and runs for 2000 ns, and the start-up time runs from the start of the ramp to the point where the tail current first reaches 90 % of its operating-point value.

| Corner | MOS section | Resistor section | VDD (V) | Temperature (C) |
|---|---|---|---|---|
| typ_1p20V_25C | mos_tt | res_typ | 1.20 | 25 |
| slow_1p08V_125C | mos_ss | res_wcs | 1.08 | 125 |

## Running the study

You run the study from the top of the work tree, with `PDK_ROOT` set to the folder that holds `ihp-sg13g2`.

```
study/run_bias_op.py
```

The driver reads the corners and the limits from `signoff/spandiff.limits.toml`. Each corner runs with ngspice in batch mode and one thread, in a new folder under the system temporary directory, which is removed after a good run and kept after a failed one. The driver prints the figures of each corner and exits with status 1, naming the target, when a target is missed, and also when ngspice fails, reports an error or leaves out a figure. It rewrites this file when every corner has run. The unit tests of the driver are in `tests/test_run_bias_op.py`.

## Targets

| Target | Limit | Source |
|---|---|---|
| Tail current at both corners | 340 to 460 uA | the buf_tail row of the limits file |
| Swing at both corners | 0.34 to 0.46 V | the buf_swing row of the limits file |
| Swing at the typical corner | 0.35 to 0.39 V | near 0.36 V (spandiff architecture, Cells of the first release) |
| Slow-to-typical ratio of the tail current | at most 1.12 | spandiff architecture, Cells of the first release |
| T against the tail node of the buffer | within 5 mV | the replica held at the tail's drain voltage (spandiff architecture, Cells of the first release) |
| Start-up time | at most 1000 ns | the bias_startup row of the limits file |

## Results

Run on 2026-12-20 with ngspice-45 and the PSP 103.6 models of the kit.

| Figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| Tail current (uA) | 399.9 | 377.2 |
| Swing (V) | 0.359 | 0.369 |
| Tail node of the buffer (V) | 0.4366 | 0.3133 |
| Replica source T (V) | 0.4368 | 0.3125 |
| T minus the tail node (mV) | 0.16 | -0.80 |
| VBN (V) | 0.494 | 0.496 |
| Bias supply current (uA) | 184.2 | 173.3 |
| Reference current (XMN1) (uA) | 14.72 | 14.69 |
| XMNS current (uA) | 44.33 | 41.27 |
| XMNT current (uA) | 100.00 | 94.19 |
| nb (V) | 0.429 | 0.445 |
| TR (V) | 0.436 | 0.313 |
| Drop across XR1 (V) | 0.1030 | 0.1149 |
| XR1 (Ohm) | 6993 | 7823 |
| gm/Id of XMP2 (1/V) | 16.5 | 13.3 |
| Start-up time (ns) | 102.3 | 114.6 |

The slow-to-typical ratio of the tail current is 0.943.

Both corners meet every target.
