# cml_buf_1 layout before and after the re-placement

The first drawn cml_buf_1 put its pair halves at the two ends of the N row and its 48-finger tail (130.56/0.3 um) between them, so that Y and Y_N crossed the whole cell. The cell is now placed with the pair halves next to the axis, the rppd loads straight above them, and the tail in two halves of 14 fingers outside the pair. The tail was re-sized at the same time to 76.16/0.13 um in 28 fingers of 2.72 um, and the replica in cml_bias_1 follows it at a quarter (19.04/0.13 um in 7 fingers). This page compares the two layouts and says which budgets the new one meets.

![cml_buf_1](../doc/img/cml_buf_1.png)

## Tail size

`study/buf_op.md` gives the tail current, Vds, Vdsat and swing of each size at both corners, with cml_bias_1 feeding VBN. The smallest tail that meets the re-size rule (buf_tail and buf_swing at both corners, and a Vdsat of at most 0.17 V at the slow-corner current that the bias cell delivers) is 65.28/0.13 um in 24 fingers, with 0.1699 V at 375.7 uA. That leaves 0.1 mV to the bound, which a 1 % rise in the slow current would use up, so the cell takes the next size in steps of four fingers, 76.16/0.13 um in 28 fingers, at 0.1669 V.

At the 0.13 um tail VBN sits near 0.49 V instead of 0.37 V. With the amplifier's NMOS mirror at 1/0.5 um, the amplifier's systematic offset then rose to 6.6 mV at the typical corner and 7.7 mV at the slow one, and cut the tail to 381 and 355 uA. The mirror is now 0.5/1 um, whose diode sits near VBN, and the offset is 0.2 mV typical and -0.8 mV slow (`study/bias_op.md`). These figures come from scratch runs of the operating-point deck on 2026-12-20 with the two mirror sizes.

## Before and after

The first layout's figures are those of `make char` at commit 127142e (datasheet made on 2026-12-20 at 20:02 UTC, extraction at 19:58 UTC), and its wiring capacitance was summed from that extraction by `spandiff.char.netcap`. The new layout's figures are those of `make char` on 2026-12-20 at 21:12 UTC (extraction at 21:10 UTC), which `doc/datasheet.md` holds. Both runs feed VBN from the cml_bias_1 of their own commit, schematic with schematic and extracted with extracted.

| Figure | First layout | New layout |
|---|---|---|
| Tail | 130.56/0.3 um, 48 fingers | 76.16/0.13 um, 28 fingers |
| Size (um) | 41.28 x 11.34 | 24.48 x 11.34 |
| Area (um²) | 468.12 | 277.60 |
| Wiring capacitance of Y (fF) | 4.602 | 2.977 |
| Delay at typ_1p20V_25C, schematic and extracted (ps) | 21.29 and 27.22 | 21.11 and 26.06 |
| Delay at slow_1p08V_125C, schematic and extracted (ps) | 23.06 and 29.90 | 22.94 and 28.71 |
| Toggle rate at typ_1p20V_25C, schematic and extracted (GHz) | 6.63 and 5.02 | 6.58 and 5.22 |
| Toggle rate at slow_1p08V_125C, schematic and extracted (GHz) | 5.87 and 4.37 | 5.79 and 4.53 |

The delay is that of the slower edge. Y_N has the same wiring capacitance as Y in both layouts.

## Budgets

| Budget | Limit | First layout | New layout | Result |
|---|---|---|---|---|
| Area | at most 300 um² | 468.12 um² | 277.60 um² | met |
| Extracted toggle rate over the schematic one, typ_1p20V_25C | at least 85 % | 75.7 % | 79.5 % | missed |
| Extracted toggle rate over the schematic one, slow_1p08V_125C | at least 85 % | 74.4 % | 78.2 % | missed |
| Extracted delay over the schematic one, typ_1p20V_25C | at most 1.15 times | 1.28 | 1.23 | missed |
| Extracted delay over the schematic one, slow_1p08V_125C | at most 1.15 times | 1.30 | 1.25 | missed |

`signoff run` on 2026-12-20 at 21:13 UTC printed the stretch rows as figures. buf_delay_stretch (at most 25 ps) is 28.71 ps and buf_toggle_stretch (at least 5 GHz) 4.53 GHz, both at the slow corner, so neither is met. buf_tail_stretch (370 to 430 uA) is 375.5 uA and met. buf_swing_stretch (0.36 to 0.40 V) is 0.355 V at the typical corner and no longer met, since the typical tail in the bias bench fell from 406.6 to 399.9 uA with the new replica and mirror. It was 0.362 V with the first layout.

## What limits the layout loss

The wiring of Y is now 2.98 fF, of which 1.79 fF couples to the tail node. A to the tail gives 1.47 fF more, so that the capacitance that the re-placement leaves is inside the pair and not on the output wires. Each pair half draws its drains and sources as Metal1 columns at the finger pitch (0.51 um, with 0.22 um between columns), and each column rises to its track in the channel. A drain column then faces a source column over the finger width and its riser, about 14 um of facing edge in each half (four facings of the 2 um finger and the 1.4 um source riser). That length follows from the device width and not from the placement, so more or fewer fingers do not change it.

Scratch runs of the buf bench at typ_1p20V_25C on copies of the extracted netlist, each with one kind of capacitor left out in all four buffers, show where the delay goes (2026-12-20, ngspice-45):

| Extracted netlist | Delay (ps) |
|---|---|
| as extracted | 26.06 |
| without the capacitors to the tail node | 23.51 |
| without the capacitors on Y and Y_N | 23.13 |
| without the capacitors on A and A_N | 23.15 |
| without any wiring capacitor | 20.97 |
| without any wiring capacitor and without the drawn junction areas | 21.84 |

The budget of 1.15 times is 24.28 ps. The drawn junction areas add no delay, and the wiring capacitance accounts for all of it. Two changes to the router were tried in scratch builds. The tail net runs on two Metal2 tracks for its declared 460 uA. One track, which would hold the 230 uA that reaches each tail half, gave 25.54 ps. An empty track between A and the tail gave 26.89 ps, as A then ran beside Y. The one-track layout meets the budget only when most of the coupling to the tail goes (with every capacitor from Y, Y_N, A and A_N to the tail left out it gives 23.51 ps, 1.11 times). The budget therefore needs the pair's own Metal1 drawn with less facing edge, for instance sources joined on Metal2 over the N row instead of risers, or a wider contact-to-gate space in the pair. Neither is built, and the budget stays on `signoff/pending`.

## Interdigitation

The pair halves sit side by side at the axis and are not interdigitated. The template contacts each gate at the ends of its poly bar, so that two devices cannot share diffusion, and interdigitating the halves in units of two fingers (ABAB about the axis) makes four devices with a diffusion break between each. The N row then grows by about 2.4 um, which brings the cell to about 300 um². More to the point, Y and Y_N, and A and A_N, would then overlap along the channel and could no longer share tracks: Y and Y_N need two tracks each for 460 uA, A and A_N one each and the tail two, 8 tracks against the channel's 6.

## Time of a re-size

On 2026-12-20, after the tail and the replica were edited in the two schematics, `make cells` took under 1 s (0.04 s for cml_buf_1 and 0.65 s for cml_bias_1), `make extract` 3 s and `make char` 137 s with 8 ngspice runs at a time. `signoff run signoff/spandiff.toml` took 205 s, of which the planted faults took 81 s. Every fault still fails as it did on the first layout (10 of 10).
