# cmos_to_cml_1 layout: why the pre-stage takes A directly

cmos_to_cml_1 was first drawn in the form that the plan names: an input inverter (0.64/1.0 um) and a driver inverter (0.55/0.84 um) switching a CML pre-stage rail to rail with D and D_N, and a CML output stage on a 14-finger tail. That form meets every to_cml row in the schematic (`study/to_cml_op.md`, section Forms). After extraction it missed the input-load row by half and the delay rows by a third. The drawn cell is a second form, in which the pre-stage compares A with a reference R about 0.3 V below VDD, so that A sees one NMOS gate and no inverter. This page gives the extracted figures of both forms and what was tried on the first one.

![cmos_to_cml_1](../doc/img/cmos_to_cml_1.png)

## Why the first form lost so much

The template keeps the N and P rows 3 um apart, with the channel between them. A CMOS gate is therefore joined across the channel by Metal1 risers from the N gate pad to the P gate pad, and its output rises from the N drain to the P drain beside them. In the extracted first form, A carried 2.29 fF of wiring, 1.39 fF of it to D_N, the inverter's own output, which swings the other way and so counts about twice in the charge that A draws. The kit's sg13g2_buf_1 draws 2.64 fF at its A pin in the same deck, so the wiring alone takes the ratio past 1.3 before any gate is counted. D_N carried 9.7 fF and D 6.0 fF, 3.7 fF of it between the two, because both run from the inverters at the ends of the cell to the pre-stage pair at the axis.

## Extracted figures

Each row is a `signoff sim signoff/spandiff.toml to_cml` run on the extracted netlists, made on 2026-12-21 between 03:00 and 04:15 UTC on the work tree and on scratch copies of it, with cml_bias_1, cml_buf_1 and sg13g2_buf_1 extracted as in the library's run. The first row is the first form as kept in `study/cmos_to_cml_inverter_form.spice`, drawn by the placer as it is. The next rows change one thing each.

| Layout of the first form | Size (um) | Delay, typical (ps) | Delay, slow (ps) | Input load ratio | Skew, worst (ps) |
|---|---|---|---|---|---|
| As drawn, one inverter at each end of the cell | 30.72 x 11.34 | 202.7 | 283.0 | 2.27 | 27.0 |
| Both inverters at one end (the placer's width counted once, a trial change that was not kept) | 34.56 x 11.34 | 198.2 | 274.4 | 2.31 | 9.7 |
| Pre-stage placed by its nets beside the inverters (D_N renamed, so that the pair has no mirror partner) | 40.80 x 11.34 | 186.1 | 252.6 | 2.31 | 7.3 |
| Input inverter 0.42/0.64 um and driver 0.74/1.12 um | 30.72 x 11.34 | 237.0 | 332.0 | 1.95 | 15.1 |
| A third inverter, so that a small input inverter drives only a local net | 40.80 x 11.34 | 197.5 | 282.2 | 2.31 | 3.9 |

The limits are 170 ps at the typical corner, 250 ps at the slow one and an input load ratio of 1.5. No layout of the first form met the load row, and none met the typical delay. The drawn form, from `make char` on 2026-12-21 at 03:58 UTC (`doc/datasheet.md`), for comparison:

| Layout | Size (um) | Delay, typical (ps) | Delay, slow (ps) | Input load ratio | Skew, worst (ps) |
|---|---|---|---|---|---|
| Drawn form | 39.84 x 11.34 | 96.4 | 102.1 | 1.33 | 21.6 |

## The drawn form

In the drawn form, XM5 takes A against XM6, whose gate is R. XM11 (8 fingers on VBN) sinks its current through XR5, so R follows VDD down by about 0.3 V at both corners. A high sets A 0.3 to 0.35 V above R, and A low turns XM5 off. P and P_N then swing at CML levels and drive the output stage (XM8 and XM9 on the 16-finger tail XM10). The output stage runs at 16 of the buffer's 28 fingers with loads of 3.6 um, which keeps the swing near 0.39 V.

Three sizes were set after extraction:

- The reference branch and the output tail were first 4 and 14 fingers with XR5 at 7 um and loads of 4 um. The cell was then 42.24 um wide (479 um²). With XR5 at 3.5 um on 8 fingers, and 16 fingers with 3.85 um loads, it was 40.32 um wide.
- At that size, logic failed at the slow corner. With A low, Y_N stood at 0.984 V against at least VDD minus 0.08 V, because XM7 leaves saturation when its source sits one gate drive below R, and the smaller pre-stage swing left XM8 partly on. XM6 is now 2.72 um and XR5 3 um, which raises R and the tail node. XM8 and XM9 are 5.44 um in two fingers, which also cut the extracted skew from 24 to 21 ps.
- The loads were then cut to 3.6 um to bring the swing back from 0.42 V to 0.39 V at the typical corner. The cell is 39.84 um wide (451.8 um²).

The drawn form draws 505 uA at the typical corner, 196 uA more than the first form (`study/to_cml_op.md`), because the reference branch and a larger output tail carry current in both states. No to_cml row bounds the supply current. XM7 still enters triode with A low at the slow corner (Vds 0.126 V against a Vdsat of 0.167 V, `study/to_cml_op.md`), so the pre-stage carries less current with A low, and the DC swings of Y and Y_N there differ by 14 mV (0.398 and 0.384 V).
