# cml_buf_1 layout: the re-placement and the routing over the rows

The first drawn cml_buf_1 put its pair halves at the two ends of the N row and its 48-finger tail (130.56/0.3 um) between them, so that Y and Y_N crossed the whole cell. The re-placed cell has the pair halves next to the axis, the rppd loads straight above them, and the tail in two halves of 14 fingers outside the pair. The tail was re-sized at the same time to 76.16/0.13 um in 28 fingers of 2.72 um, and the replica in cml_bias_1 follows it at a quarter (19.04/0.13 um in 7 fingers). The re-placed cell still missed the layout-loss budget, because the pair's drain and source columns faced each other along the fingers and up their risers.

The cell is now routed over its rows as well. Four changes were made:

- The tail joins the pair's sources and the tail halves' drains on Metal2 tracks 5 and 6 over the N row, so that no source column rises into the channel.
- Each pair finger has its source contacts in the lower half of the finger and its drain contacts in the upper half (three of the six contacts each), so that the drain and source Metal1 columns no longer face each other.
- Each pair half contacts its gate only at the pad away from the axis, so that A and A_N each have one riser and a short track.
- The channel takes the track beside the bias rail last, so A and A_N run on track 12 rather than next to VBN.

This page compares the three layouts, gives what each option of the pair's columns costs, and says which budgets the cell meets.

![cml_buf_1](../doc/img/cml_buf_1.png)

## Tail size

`study/buf_op.md` gives the tail current, Vds, Vdsat and swing of each size at both corners, with cml_bias_1 feeding VBN. The smallest tail that meets the re-size rule (buf_tail and buf_swing at both corners, and a Vdsat of at most 0.17 V at the slow-corner current that the bias cell delivers) is 65.28/0.13 um in 24 fingers, with 0.1699 V at 375.7 uA. That leaves 0.1 mV to the bound, which a 1 % rise in the slow current would use up, so the cell takes the next size in steps of four fingers, 76.16/0.13 um in 28 fingers, at 0.1669 V.

At the 0.13 um tail VBN sits near 0.49 V instead of 0.37 V. With the amplifier's NMOS mirror at 1/0.5 um, the amplifier's systematic offset then rose to 6.6 mV at the typical corner and 7.7 mV at the slow one, and cut the tail to 381 and 355 uA. The mirror is now 0.5/1 um, whose diode sits near VBN, and the offset is 0.2 mV typical and -0.8 mV slow (`study/bias_op.md`). These figures come from scratch runs of the operating-point deck on 2026-12-20 with the two mirror sizes.

## Before and after

The first layout's figures are those of `make char` at commit 127142e (datasheet made on 2026-12-20 at 20:02 UTC). The re-placed layout's figures are those of `make char` at commit 66810fe, repeated on a scratch copy of that commit on 2026-12-20 for the wiring split, with the same figures. The new layout's figures are those of `make char` on 2026-12-20 at 23:32 UTC (extraction at 23:30 UTC), which `doc/datasheet.md` holds. Each run feeds VBN from the cml_bias_1 of its own tree, schematic with schematic and extracted with extracted. The wiring of a net is the sum of the extracted capacitors on it, split by the net at their other end (`spandiff.char.netcap` reads them). Y_N and A_N mirror Y and A.

| Figure | First layout | Re-placed (66810fe) | Routed over the rows |
|---|---|---|---|
| Size (um) | 41.28 x 11.34 | 24.48 x 11.34 | 24.48 x 11.34 |
| Area (um²) | 468.12 | 277.60 | 277.60 |
| Wiring of Y (fF) | 4.602 | 2.977 | 1.341 |
| of which to tail | | 1.785 | 0.117 |
| to A_N (the gate of the same pair half) | | 0.316 | 0.164 |
| to VSS, VDD, Y_N and VBN | | 0.312, 0.287, 0.181 and 0.039 | 0.426, 0.292, 0.184 and 0.101 |
| Wiring of A (fF) | | 2.735 | 1.013 |
| of which to tail | | 1.470 | 0.066 |
| to VSS, Y_N, VBN and A_N | | 0.675, 0.316, 0.083 and 0.146 | 0.612, 0.164, 0.126 and 0.012 |
| Delay at typ_1p20V_25C, schematic and extracted (ps) | 21.29 and 27.22 | 21.11 and 26.06 | 21.11 and 23.20 |
| Delay at slow_1p08V_125C, schematic and extracted (ps) | 23.06 and 29.90 | 22.94 and 28.71 | 22.94 and 25.51 |
| Toggle rate at typ_1p20V_25C, schematic and extracted (GHz) | 6.63 and 5.02 | 6.58 and 5.22 | 6.58 and 5.93 |
| Toggle rate at slow_1p08V_125C, schematic and extracted (GHz) | 5.87 and 4.37 | 5.79 and 4.53 | 5.79 and 5.16 |

The delay is that of the slower edge. The capacitors of Y to VSS and VBN grew by 0.11 and 0.06 fF. Their cause was not traced.

## Budgets

| Budget | Limit | First layout | Re-placed | Routed over the rows | Result |
|---|---|---|---|---|---|
| Area | at most 300 um² | 468.12 um² | 277.60 um² | 277.60 um² | met |
| Extracted toggle rate over the schematic one, typ_1p20V_25C | at least 85 % | 75.7 % | 79.5 % | 90.25 % | met |
| Extracted toggle rate over the schematic one, slow_1p08V_125C | at least 85 % | 74.4 % | 78.2 % | 89.14 % | met |
| Extracted delay over the schematic one, typ_1p20V_25C | at most 1.15 times | 1.28 | 1.23 | 1.099 | met |
| Extracted delay over the schematic one, slow_1p08V_125C | at most 1.15 times | 1.30 | 1.25 | 1.112 | met |

`signoff run signoff/spandiff.toml` on the new layout (2026-12-20, after the `make char` above) printed the stretch rows as figures. buf_toggle_stretch (at least 5 GHz) is 5.16 GHz at the slow corner and now met, where the re-placed layout gave 4.53 GHz. buf_delay_stretch (at most 25 ps) is 25.51 ps at the slow corner and still missed by 0.51 ps (28.71 ps before). buf_tail_stretch (370 to 430 uA) is 375.5 uA and met. buf_swing_stretch (0.36 to 0.40 V) is 0.355 V at the typical corner and missed, as before, since the swing follows the bias cell and not the layout.

## Options for the pair

Each option was built on a scratch copy of the working tree, extracted with `signoff extract` and characterised with `python -m spandiff.char --jobs 4` on 2026-12-20 (ngspice-45). Every option joins the tail over the N row. The columns are full (all six contacts of a 2 um finger on each column), half (the source takes the three at the far end, the drain the three at the near end), least (one contact each, the fewest that the 0.23 mA of an inner column needs at 0.3 mA a contact), or wide (full columns with the contact-to-gate space raised from 0.11 to 0.25 um, which opens the space between columns from 0.22 to 0.50 um).

| Option | Y wiring (to tail) (fF) | A wiring (to VBN) (fF) | Delay typ / slow (ps) | Toggle rate typ / slow (GHz) | Ratio of delay, slow | Width (um) |
|---|---|---|---|---|---|---|
| Re-placed, tail in the channel, full columns | 2.977 (1.785) | 2.735 (0.083) | 26.06 / 28.71 | 5.22 / 4.53 | 1.251 | 24.48 |
| Tail over the row, full columns | 2.336 (1.062) | 1.938 (0.757) | 24.88 / 27.41 | 5.49 / 4.77 | 1.195 | 24.48 |
| Tail over the row, wide columns | 2.003 (0.616) | 2.356 (1.005) | 25.58 / 28.29 | 5.31 / 4.58 | 1.233 | 26.88 |
| Tail over the row, half columns | 1.416 (0.116) | 1.890 (0.757) | 24.19 / 26.62 | 5.68 / 4.94 | 1.160 | 24.48 |
| Tail over the row, least columns | 1.295 (0.059) | 1.857 (0.759) | 24.04 / 26.45 | 5.72 / 4.97 | 1.153 | 24.48 |
| Half columns, A off the track beside VBN | 1.426 (0.117) | 1.564 (0.301) | 24.04 / 26.46 | 5.74 / 4.99 | 1.153 | 24.48 |
| The same, each gate at its pad nearer the axis | 1.363 (0.117) | 1.050 (0.094) | 23.34 / 25.67 | 5.90 / 5.13 | 1.119 | 24.48 |
| The same, each gate at its pad away from the axis (drawn) | 1.341 (0.117) | 1.013 (0.126) | 23.20 / 25.51 | 5.93 / 5.16 | 1.112 | 24.48 |

With the tail in the channel, A took track 13, two tracks above VBN. With the tail over the row, the channel's lowest track came free and A took it, beside VBN, until the track order put that track last.

### What each option costs

Neither the extraction nor the device model gives a resistance for the contacts or the silicided diffusion (the model card sets rsh to 0, and the extraction is of capacitance only), so the cost in series resistance was computed from the figures below and then simulated. A column's resistance is that of its contacts, 17 Ohm each (typical, SG13G2 Process Specification, 2.14, RCM1NSD), in parallel, plus the silicided stripe between two gates (0.38 um wide) that carries the current of the uncontacted length to the contacts. The Process Specification gives no sheet resistance for silicided Activ, so the stand-in is that of silicided GatPoly, 7.0 Ohm/sq (section 2.7, Rsil). A current injected evenly along a length L of a finger of length F, flowing along the stripe, adds (L/F)² x Rsh x L / (3 x 0.38 um). In a half of four fingers, the three source columns carry a quarter, a half and a quarter of the current, so the source sees 3/8 of a column's resistance, and the two drain columns 1/2 of it.

| Columns | Contacts a column | Uncontacted length (um) | Column (Ohm) | Source of a half (Ohm) | Drain of a half (Ohm) | Delay typ / slow with it (ps) | Toggle rate typ / slow with it (GHz) | Swing typ / slow with it (V) |
|---|---|---|---|---|---|---|---|---|
| full | 6 | 0 | 2.83 | 1.06 | 1.42 | 23.22 / 25.54 | 5.92 / 5.16 | 0.3550 / 0.3634 |
| half | 3 | 1.1 | 7.7 | 2.9 | 3.9 | 23.27 / 25.59 | 5.91 / 5.14 | 0.3545 / 0.3627 |
| least | 1 | 1.77 | 25.5 | 9.6 | 12.8 | 23.44 / 25.76 | 5.84 / 5.09 | 0.3527 / 0.3603 |

The delays with resistance come from the characteriser run on the drawn cell's extracted netlist with these resistors put in series with each finger's source and drain (1.5 and 2 times the column value a finger, four fingers in parallel), 2026-12-20. Without them the cell takes 23.20 and 25.51 ps. Half columns therefore cost 0.05 ps more than full ones, and least columns 0.22 ps more, which is about what least columns save in capacitance over half ones (0.17 ps at the slow corner). Least columns also lower the swing by 2 to 3 mV.

Splitting the columns leaves the diffusion as drawn, so the junction areas do not change: each finger keeps 0.38 um² of drain, 0.95 fF/um² (Process Specification, 2.1, CJUNCTIONN) times 1.52 um² a half, 1.44 fF on Y. The wide columns raise the drain to 0.66 um² a finger, 2.51 fF on Y, and widen the cell to 26.88 um (304.8 um², past the area budget), while they leave a third of the coupling to the tail. They are the worst option.

Contacting a gate at one pad adds the resistance of the poly bar along the half, about 60 Ohm end to end at 7.0 Ohm/sq over 2.6 um of 0.30 um bar, of which a finger sees on average about a third, against about 5 Ohm with both pads. With roughly 10 fF of gate a half, that is near 0.15 ps, which neither the extraction nor the model (rfmode 0) includes. It is well inside the margin to the delay budget, 1.08 ps at the typical corner and 0.87 ps at the slow one.

### Why this layout

The half columns take almost all of the drain-to-source coupling away (1.79 fF to the tail on Y before, 0.12 fF now) and cost 0.05 ps in series resistance, with no change in junction or area. The least columns take 0.06 fF more of it away at more than three times the resistance, for no net gain. The single pad away from the axis removes a riser and a track from each input, and with it most of A's coupling to Y_N and VBN. The pad away from the axis beats the one beside it by 0.16 ps at the slow corner and 0.14 ps at the typical one, and leaves A 0.04 fF lighter.

## Interdigitation

The pair halves sit side by side at the axis and are not interdigitated. The template contacts each gate at the ends of its poly bar, so that two devices cannot share diffusion, and interdigitating the halves in units of two fingers (ABAB about the axis) makes four devices with a diffusion break between each. The N row then grows by about 2.4 um, which brings the cell to about 300 um². More to the point, Y and Y_N, and A and A_N, would then overlap along the channel and could no longer share tracks: Y and Y_N need two tracks each for 460 uA and A and A_N one each, the whole channel, and the tail, which runs over the N row, would need its two tracks across the interleaved drains.

## Time of a build

On 2026-12-20, `make cells` drew cml_buf_1 in 0.03 s, cml_bias_1 in 0.35 s and cml_term_50 in 0.01 s, and the seven arrays in 0.02 to 0.43 s each. `make char` took 111 s with 8 ngspice runs at a time. In the same `signoff run`, every planted fault still failed as before (faults 11 of 11), the bias-strap fault included, and drc, lvs, pex, lef, original and rebuilt passed on all ten layouts.
