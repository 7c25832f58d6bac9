# spandiff

spandiff draws current-mode logic (CML) cells for the IHP SG13G2 process. You give it a hand-sized SPICE or CDL subcircuit of `sg13_lv_nmos`, `sg13_lv_pmos` and `rppd` instances, and it places them in one differential template, mirror pairs symmetric about the cell's axis, routes them on Metal1 and Metal2, and writes the cell's GDS, block LEF and CDL. Every width, space and enclosure comes from the rule table `rules/sg13g2.toml`, which is transcribed from the kit's rules and compared with the kit's DRC deck. Sign-off is left to the kit's own decks through the `signoff` command.

![cml_buf_1](doc/img/cml_buf_1.png)

The picture shows `cml_buf_1` as drawn by `make cells` and rendered by `make pictures`. The NMOS row holds the pair halves next to the axis and the tail in two 14-finger halves outside them. The tail net runs on two Metal2 tracks over the N row, across the pair's sources and the tail halves' drains. Each pair finger has its source contacts in its lower half and its drain contacts in its upper half, so that the source and drain columns do not face each other, and each half's gate is contacted at its pad away from the axis. The two rppd loads sit in the NWell straight above the pair, and the channel between the rows carries Y, Y_N, A and A_N on Metal2. `study/buf_layout.md` compares this layout with the two before it and with the other options for the pair.

## Setting up

You need the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, KLayout, Magic, Netgen and ngspice on your `PATH`, and the `signoff` command, which judges the drawn cells with the kit's DRC and LVS decks. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list `signoff/pending`.

Two commands cover normal work:

| Command | What it does |
|---|---|
| `make cells` | draws every cell from `cells/NAME.spice` into `build/gds`, `build/lef` and `build/cdl` |
| `make test` | builds every cell, runs `signoff extract` on the library's cells and on the kit's sg13g2_buf_1, characterises every cell with a bench, checks the start-up of cml_bias_1, runs the unit tests, `signoff run signoff/spandiff.toml` and the scratch run of `make measured` at the measured corners, compares the characterisation with the values of those runs, prints `signoff/pending`, and fails when sign-off or the comparison fails |

The Python side runs in the virtual environment `.venv`, with gdstk, numpy and pytest. The first run of `make cells`, `make test` or any other target that needs Python creates it with `python3 -m venv` and pip, and later runs use it as it is. When the install fails, `.venv` is removed. To rebuild the environment, delete `.venv`.

CI runs `.ci/run`, which installs the Debian packages that the project uses and then calls `make test`.

Other targets:

| Command | What it does |
|---|---|
| `make views` | copies the built LEF and CDL over the committed ones in `lef/` and `cdl/` |
| `make pictures` | renders each built cell into `doc/img/NAME.png` with KLayout |
| `make check-rules` | compares every entry of the rule table with the value that the kit's deck enforces |
| `make char` | characterises cml_buf_1, cml_to_cmos_1, cmos_to_cml_1, cml_bias_1, cml_term_50 and cml_row at every corner, locked and measured (see Corners), schematic and extracted, into `doc/datasheet.md` |
| `make measured` | runs signoff's spec and logic checks at the locked corners and at the measured ones, in a scratch configuration under `build/measured` |
| `make startup` | checks that the start-up circuit of cml_bias_1 pulls the reference out of its zero-current state |
| `make unit` | runs the unit tests alone; they read only `tests/`, the committed sources and the kit, and need nothing that another target leaves in `build/` |
| `make signoff` | runs `signoff extract` on the library's cells and sg13g2_buf_1, whose netlists the spec benches simulate, and then `signoff run` |

## Describing a cell

A cell is one subcircuit in `cells/NAME.spice`, which is also the LVS reference. Every cell has the ports VDD, VSS and VBN, which the template's rails and bias rail carry. Devices are X instances as below, or M and R instances with `*.PININFO` lines as the kit's own CDL writes them (`MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1`, `RR1 VDD Y $SUB=VDD $[rppd] m=1 w=1u l=3.255u b=0`).

```
* cml_buf_1
*@ current Y 460u
*@ current Y_N 460u
*@ current tail 460u
.subckt cml_buf_1 A A_N Y Y_N VBN VDD VSS
XM1 Y_N A tail VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
...
.ends cml_buf_1
```

A `*@ current NET VALUE` line gives the largest DC current that a net carries. The generator widens each Metal1 riser of that net for its share of the current, gives the net as many parallel Metal2 tracks as the current needs, and checks the contacts of each rppd head. The ratings are those of the SG13G2 Process Specification, section 2.15 (Metal1 1 mA/um, Metal2 2 mA/um, Cont 0.3 mA and Via1 0.4 mA a cut) and section 2.8 (rppd 1.2 mA/um).

A `*@ dead NET PORT` line names an inner net of a self-biased reference and the supply port that holds it in the reference's zero-current state. `make startup` holds those nets there and checks that the start-up circuit pulls the reference out (see Benches and characterisation).

A net whose name ends in `_N` is the mirror image of the net without the suffix. Devices whose nets map onto each other under that exchange are placed as mirror pairs about the axis, and a device that maps onto itself and shares a signal net with a pair (a tail) is split into two halves of equal fingers, one outside the pairs on each side. Where its fingers do not split evenly (one finger, or an odd number), it is centred between the pairs instead. Every other device is placed by its nets: each PMOS goes above the NMOS it shares most nets with, preferring a shared gate, and these stacks are ordered to keep the nets short. In a cell that mixes pairs with such devices, they are placed on both sides of the pairs. An order that would need more tracks at one place than the channel has is ranked below every order that does not. When a placement does not route, up to 40 others are tried (flips, then neighbour swaps) before the build stops. The gate of a mirror pair is contacted at its pad away from the axis. Any other gate is contacted at one pad only where the other pad's riser would clash with another net.

Every search of the placer and the router stops at a count, so that a build ends whatever the netlist, and the counts are set so that the largest cells of the kit build inside the plan's budget of 1 s a cell: the order search works out the cost of at most 600 orders of the stacks (`CHAIN_LIMIT` in `spandiff/place.py`) and keeps the best it found, and turning devices tries at most 300 arrangements over all the placements of a build (`FLIP_LIMIT`), after which each device keeps the way it faces. The track search takes at most 500 tries in one placement (`SEARCH_LIMIT` in `spandiff/route.py`) and 5,000 over all the placements of a build (`TRACK_LIMIT`). When that count is spent, the build stops with one message that names the nets of the placement it was searching and the number of placements tried. cml_bias_1, the cell with the most stacks, works out all 600 orders since its nb mirror was lengthened to 1 um, so its order search stops at the count and not where no move lowers the cost (it stopped after 560 orders with the mirror at 0.5 um). Its devices turn in 61 of the 300 arrangements. `tests/test_search.py` holds both figures and lists the order search of cml_bias_1 as a miss. The cell as drawn passes drc and lvs.

The router joins each signal net on Metal2 tracks. A net whose terminals all lie in one row may run on the tracks over that row (3 to 9 over the N row, 17 to 23 over the P row) wherever no Via1 of another net lies under them, crossing other nets' Metal1 columns. A net that joins only sources and drains takes its row's tracks before the channel, and a gate net takes them only when the channel is full. Its columns grow along their own x to reach the vias. A device whose source is joined over its row and whose drain is another signal net draws its source contacts in the half of each finger away from the channel and its drain contacts in the half next to it, when each half keeps at least one contact and half the contacts carry the column's current. A narrower finger, such as one of 0.42 um, which holds one diffusion contact, keeps full columns. The other nets rise into the channel on Metal1 risers, and the track beside the bias rail is taken last. Where two risers of a net come closer than V1.b, one via is dropped and the kept one must carry the current of both. When the nets need more tracks at one place than the channel holds, or than the channel and the tracks over the rows hold, the build stops with one message that names the nets.

A netlist that the template cannot hold stops the build with one message that names the file, the line and the instance, and nothing is written. Examples are in `tests/cases/netlist` and `tests/cases/build`. A netlist with no devices, such as one of the kit's fill cells, is refused with one message: a cell is drawn around its devices, and a fill cell's width is in its layout, not in its netlist, so an empty netlist gives no width for a frame.

### The kit's standard cells as input

`tests/test_kit_cdl.py` takes each of the 84 subcircuits of the kit's standard-cell CDL (`libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl` under `$PDK_ROOT/ihp-sg13g2`), read at run time, renames it from sg13g2_NAME to kit_NAME, adds the VBN port and builds it with `spandiff build`. It fails on a traceback, on a build that stops without one message naming the file, and on a refusal that is not on its list. In the clean-clone `.ci/run` started on 2026-12-21 at 06:34 UTC, 76 built and 8 were refused, each with one message, and the longest build took 0.54 s as `spandiff build` printed it (kit_sdfbbp_1). The refused cells are the test's listed misses:

| Kit cell | Message | Why the template cannot hold it |
|---|---|---|
| antennanp | line 3: line does not parse (DD1 is not ... an X, M or R instance) | two antenna diodes, and the template has no diode primitive |
| decap_4, decap_8 | MN0: a terminal on VDD in the N row, which reaches only the VSS rail | the NMOS gate is on VDD, which only the P row reaches |
| fill_1, fill_2, fill_4, fill_8 | no devices | a fill cell's width is in its layout |
| mux4_1 | the track search spent its 5000 tries on nets A0, ... net8 over 4 placements | no placement within the counts routes its 20 signal nets |

In a scratch copy, `signoff run --only drc,lvs,lef` on the 76 built kit cells and on `tests/cases/build/narrow_pair.spice` passed every item (drc 77 of 77, lvs 154 of 154, lef 231 of 231; 2026-12-21, 06:16 UTC). The 16 flip-flops, latches and clock gates among them built for the first time in this run. Before, each stopped with a Python traceback where a 0.42 um finger split its one contact into two empty halves.

## The template

`template/diff.toml` holds the frame that every cell draws, so that any two cells abut with their rails, wells, implant bands and bias rail merged. `spandiff/template.py` holds each number to the rules it depends on when the template is loaded.

| Item | y (um) |
|---|---|
| VSS rail, Metal1 and Metal2, with the substrate tie under it | 0.00 to 0.96 |
| N device row (Activ) | 1.18 to 3.90 |
| Metal2 tracks 3 to 9 over the N row | 1.37 to 4.09 |
| N gate pads | 3.97 to 4.27 |
| Bias rail VBN, Metal2 track 10 | 4.31 to 4.51 |
| Channel, Metal2 tracks 11 to 16 | 4.73 to 7.03 |
| NWell | 7.14 to 11.34 |
| P gate pads | 7.14 to 7.44 |
| P device row (Activ) | 7.51 to 10.18 |
| Metal2 tracks 17 to 23 over the P row | 7.25 to 9.97 |
| VDD rail, Metal1 and Metal2, with the well tie under it | 10.38 to 11.34 |

The cell height is 11.34 um, three rows of the kit's 3.78 um, and every width is a whole number of 0.48 um sites, at most 125 sites (60.00 um, `frame.max_sites`) for one cell. Metal keeps half its wide-metal space from a side of the cell (0.11 um for Metal1, 0.12 um for Metal2). A placed block keeps two sites (0.96 um) between itself and any kit cell.

## Cells

| Cell | Ports | Size (um) | Status |
|---|---|---|---|
| cml_buf_1 | A A_N Y Y_N VBN VDD VSS | 24.48 x 11.34 | drawn; drc, lvs, pex, lef, original, logic, faults and the buf rows of the specification pass; the layout-loss and area budgets are met (`study/buf_layout.md`) |
| cml_bias_1 | VBN VDD VSS | 54.72 x 11.34 | drawn; drc, lvs, pex, lef, original and the bias rows of the specification pass, at the fast corner too |
| cml_term_50 | A A_N VBN VDD VSS | 20.64 x 11.34 | drawn; drc, lvs, pex, lef, original and the term rows of the specification pass, at the fast corner too |
| cml_to_cmos_1 | A A_N Y VBN VDD VSS | 17.28 x 11.34 | drawn; drc, lvs, pex, lef, original, logic and the to_cmos rows of the specification pass; the stretch rows of 120 ps and 3.5 GHz are missed at the slow corner; at the fast corner to_cmos_drive is missed (1.137 against 1.0, on `signoff/pending`) |
| cmos_to_cml_1 | A Y Y_N VBN VDD VSS | 39.84 x 11.34 | drawn; drc, lvs, pex, lef, original, logic and the to_cml rows of the specification pass, with the area goal of 460 um² (451.79 um²) and the 130 ps stretch row; the 3 GHz stretch row is missed at both corners (2.81 and 2.49 GHz) |

The tail of `cml_buf_1` is 76.16/0.13 um in 28 fingers, the smallest size in steps of four fingers that keeps the tail current, the swing and a Vdsat of at most 0.17 V at both corners with 3 mV to spare (the Tail size table of `study/buf_op.md`). The areas, 277.60 um² and 620.52 um², are the figures `cml_buf_1.area_um2` and `cml_bias_1.area_um2` that `signoff run signoff/spandiff.toml` reported in its run started on 2026-12-20 at 21:13 UTC, which also gave the check results in the table. `signoff run` holds the area budgets of the plan as goals: at most 300 um² for cml_buf_1, 200 um² for cml_to_cmos_1 and 460 um² for cmos_to_cml_1.

`cml_bias_1` sets VBN for every cell that abuts it. A beta-multiplier reference with a start-up circuit feeds a replica of one pair half on a quarter of the buffer's tail, and a PMOS-input amplifier drives VBN until the replica's source equals that of a reference branch. The quarter tail then copies its current at the tail's own drain voltage, and a MOS capacitor holds VBN. The study `study/bias_op.md` gives the design and its operating point at every corner. One cml_bias_1 draws about 185 uA at the typical corner.

The nb mirror (XMN1, XMN2 and XMNS) is 1 um long and XR1 12.8 um. With the mirror at 0.5 um and XR1 at 13.5 um, the first drawing, the tail reached 456.2 uA at the fast corner, 0.8 % inside the 460 uA limit of buf_tail and bias_tail. XMNS has its drain at TR, which moves with the corner (0.31 V slow, 0.56 V fast) while XMN1's stays near 0.43 V, so the short mirror's ratio rose 7.3 % at the fast corner and fell 6.7 % at the slow one. The longer mirror keeps its ratio better and narrows the tail's spread over the corners from 79.1 to 50.1 uA in the schematic. The shorter XR1 brings the typical tail back to 402 uA. After extraction buf_tail reads 401.3, 389.9 and 441.4 uA at the typical, slow and fast corners (the scratch signoff run of `make measured` that ended at 09:01 UTC on 2026-12-21), 4.0 % inside 460 uA at the fast corner. The study's Re-centring candidates section compares the first drawing, a longer and a wider XR1 and mirrors of 0.8, 1.5 and 2 um. Mirrors of 1.5 um and longer put XMNS in triode at the slow corner.

![cml_bias_1](doc/img/cml_bias_1.png)

The picture shows `cml_bias_1` as drawn by `make cells` and rendered by `make pictures`. No device of the bias cell has a mirror partner, so each is placed by its nets, with each PMOS above the NMOS it shares most nets with. The 7-finger replica tail is at the left of the N row and the decoupling capacitor at the right, and the rppd of the reference sits at the right of the P row.

`cml_term_50` ends a CML line pair with one rppd of 9.5 x 1.555 um from each of A and A_N to VDD, 49.87 Ohm at the typical corner, 54.40 Ohm at the slow one and 45.73 Ohm at the fast one after extraction (`doc/datasheet.md`), so that the slow and the fast corner keep about the same margin inside 45 to 55 Ohm (0.60 and 0.73 Ohm). The first drawing, 1.485 um long, read 44.02 Ohm at the fast corner. At the slow corner the lines now leave 0.6 Ohm for the wiring of a block's receive nets, where they left 2.75 Ohm. Each line carries 8 mA at a 400 mV single-ended swing. The resistor is too wide to lie across the P row, so its width runs along the cell and its body up the row, with the VDD head at the top and the line's head at the bottom, each with 28 contacts (8.4 mA). The line's head runs down into the channel as a Metal1 plate as wide as the head (9.44 um), under a Metal2 plate of the same width on 115 Via1 cuts, which is the pin of A or A_N. The VDD heads reach the rail directly on Metal1, and a Metal2 strap over the P row, merged with the rail (4.07 um high with it, 8.1 mA), joins them through 46 Via1 cuts each. The strap is part of the VDD pin in the LEF, so that a feed from above lands on it: one cml_term_50 draws 16 mA, ten times what the rail may carry between feeds. The strap is rated for one line's current, so a block lands a feed over each resistor.

![cml_term_50](doc/img/cml_term_50.png)

The picture shows `cml_term_50` as drawn by `make cells` and rendered by `make pictures`, with the two plates in the channel and the strap over both resistors.

A net whose declared current needs more Metal2 tracks than the channel holds gets such a plate when it has one terminal in the P row, and the build stops otherwise. A VDD head that draws more than the template's feed step (`rail_budget.feed_ma`) gets the strap. The build stops where the rppd, its heads, a plate, its Via1 cuts or the strap do not carry the declared current, with a message that names the instance or net.

`cml_to_cmos_1` turns CML levels on A and A_N into a full-swing CMOS output Y that drives the kit's cells. An NMOS pair of 4/0.13 um works into a PMOS current mirror of 6/0.13 um, whose output O falls only to the tail node, and its tail is 14 of the buffer's 2.72/0.13 um fingers on VBN. An inverter with a PMOS of 5.61/0.13 um and an NMOS of 1.48/0.13 um (inv_2's) turns O into Y. The PMOS is a little wider than inv_4's 4.48 um, which balances the edges to a duty cycle of 48.6 % typical, 51.0 % slow and 47.1 % fast in the schematic. The tail carries 147.6 and 188.5 uA in the two output states at the typical corner and 130.8 and 179.2 uA at the slow one, where it works in triode with A high. `study/to_cmos_op.md` gives the operating point and the sizing at every corner.

At the fast corner cml_to_cmos_1 misses to_cmos_drive: its output slew into four sg13g2_buf_1 inputs is 0.997 times that of sg13g2_buf_1 in the schematic and 1.137 times after extraction, against at most 1.0. From the typical to the fast corner the converter's slower slew falls 11 % and that of sg13g2_buf_1 34 %, while the tail current that slews O rises 10 %. The study's Sizing rows section runs twelve sizings of the pair, the mirror and the inverter. None keeps the duty cycle within 48 to 52 % at all three corners, and those whose schematic ratio is lowest at the fast corner (0.91) are refused by the build, because their two-finger mirror leaves one Via1 cut for two risers. Its Other forms section runs a second inverter after the first, with the pair's inputs swapped. That form keeps the ratio near 0.7 but draws 17.76 um wide or more (over 200 um²), and leaves the duty window at the fast corner. The miss stays on `signoff/pending`, and the fast corner does not join the locked specification until it is met.

![cml_to_cmos_1](doc/img/cml_to_cmos_1.png)

The picture shows `cml_to_cmos_1` as drawn by `make cells` and rendered by `make pictures`. No device has a mirror partner, since the mirror load is not symmetric, so the devices are placed by their nets: the inverter at the left, the mirror in the P row above the pair, and the 14-finger tail at the right of the N row. The tail joins the pair's sources over the N row.

`cmos_to_cml_1` turns a CMOS input A, as the kit's sg13g2_buf_1 drives it, into a CML pair Y and Y_N that drives one cml_buf_1. A goes straight to the gate of XM5 (2/0.13 um) in a pre-stage pair, whose other half XM6 (2.72/0.13 um) takes a reference R. R sits about 0.3 V below VDD: XM11, 8 of the buffer's fingers on VBN, sinks its current through an rppd of 3 um. With A high the pair steers its 8-finger tail into P_N, and with A low into P, so that P and P_N swing at CML levels and cross above 0.9 V at both corners. They drive an output stage of 5.44/0.13 um halves on a tail of 16 fingers, with rppd loads of 3.6 um on Y and Y_N. A therefore sees one NMOS gate. The plan's form, an input inverter and a driver switching the pre-stage rail to rail, met every row in the schematic but missed the input load and the delay after extraction, because its CMOS gates cross the channel on Metal1 risers beside their outputs. `study/to_cml_layout.md` compares the two forms after extraction, and `study/to_cml_op.md` gives the operating point, the behaviour during an edge and both forms in the schematic at both corners. The converter draws about 500 uA at the typical corner, and its pre-stage tail leaves saturation with A low at the slow corner.

![cmos_to_cml_1](doc/img/cmos_to_cml_1.png)

The picture shows `cmos_to_cml_1` as drawn by `make cells` and rendered by `make pictures`. The output stage is the mirror part of the cell: its pair sits at the axis with the tail halves outside it, and the four loads of the pre-stage and the output stage lie above. The pre-stage has no mirror partner, since its halves take A and R, so it is placed by its nets: the reference sink and XM6 at the left, XM5 and the pre-stage tail at the right.

The Liberty views are listed on `signoff/pending`.

## Arrays

An array shows that cells abut. It is a schematic in `cells/` whose X instances are cells of the library, one slice each, which `make cells` draws side by side in the order of the X lines (`spandiff/array.py`). `*@ mirror X2` draws that slice as its mirror image, and `*@ feed X1` labels VDD and VSS on that slice only. Each array is listed as a cell in `signoff/spandiff.toml`, so drc, lvs and pex run on it, and its LEF goes to `build/array`, apart from the committed views.

| Array | Slices | Size (um) |
|---|---|---|
| cml_buf_1_x2, cml_buf_1_x2m | cml_buf_1 beside itself, and beside its mirror image | 48.96 x 11.34 |
| cml_to_cmos_1_x2, cml_to_cmos_1_x2m | cml_to_cmos_1 beside itself, and beside its mirror image | 34.56 x 11.34 |
| cmos_to_cml_1_x2, cmos_to_cml_1_x2m | cmos_to_cml_1 beside itself, and beside its mirror image | 79.68 x 11.34 |
| cml_bias_1_x2, cml_bias_1_x2m | cml_bias_1 beside itself, and beside its mirror image | 109.44 x 11.34 |
| cml_term_50_x2, cml_term_50_x2m | cml_term_50 beside itself, and beside its mirror image | 41.28 x 11.34 |
| cml_row | cml_bias_1, three cml_buf_1 and cml_term_50, fed from the bias end | 148.80 x 11.34 |
| cml_converter_row | cml_bias_1, cmos_to_cml_1, cml_buf_1 and cml_to_cmos_1, fed from the bias end | 136.32 x 11.34 |

![cml_row](doc/img/cml_row.png)

cml_row follows the template's feed budget: a row is fed at least every 1.6 mA of cells, with each buffer counted at the 460 uA limit of its tail, so one feed holds the bias cell and three buffers. The termination takes its line current from its own strap and draws none from the row. The row is extracted with wire resistance (`parasitics = "rc"`), and because its supplies are labelled on the bias cell only, the bench feeds it from that end. The converters are not in cml_row: its one feed already holds the bias cell and three buffers, and a second feed would need VDD labelled on two slices, which the extraction joins to the port at one label only.

![cml_converter_row](doc/img/cml_converter_row.png)

cml_converter_row holds them instead, in the order of a serial link's row: the bias cell, the transmit converter, a buffer and the receive converter, 1.34 mA with the buffer counted at 460 uA. Its bench drives A of cmos_to_cml_1 at both logic states, joins its outputs to the buffer and the buffer's outputs to cml_to_cmos_1, and feeds the row from the bias end with wire resistance. In the `signoff run --only spec` that finished on 2026-12-21 at 04:09 UTC the buffer's tail kept 345.5 uA at the slow corner against 375.5 uA in the buf bench, and its swing fell to 0.337 V at the typical corner, 3 mV below the floor of buf_swing. The row holds the buffer's tail to buf_tail's window, and prints its swing against buf_swing's as a stretch row, which gates nothing.

## Corners

The specification is locked in `signoff/spandiff.limits.toml`, which the project does not edit. It holds two corners, and the project measures a third beside them from `signoff/measured_corners.toml` until every row holds there.

| Corner | MOS | VDD (V) | Temperature (C) | rppd | Status |
|---|---|---|---|---|---|
| typ_1p20V_25C | tt | 1.20 | 25 | typical | locked |
| slow_1p08V_125C | ss | 1.08 | 125 | wcs | locked |
| fast_1p32V_m40C | ff | 1.32 | -40 | bcs | measured, not locked |

The windows are met at the two locked corners only. The tail current that cml_bias_1 sets rises with temperature and falls with the rppd section, and each corner pairs the two so that they partly cancel. At other pairings the windows are missed: with typical MOS at -40 C the tail current and swing of cml_buf_1 fall below their windows, with slow MOS at 1.08 V and -40 C both CML swings fall further and cml_to_cmos_1 is slower than to_cmos_delay allows, and with fast MOS at 1.32 V and 125 C the tail current and both CML swings rise above their windows and cml_to_cmos_1 draws more than to_cmos_supply allows.

`make char`, `make startup` and the operating-point studies under `study/` run at every corner of both files, and the datasheet and the study reports name the corner that is measured but not locked. `make measured` writes a scratch limits file and configuration into `build/measured`, the locked text followed by the measured corners, and runs `signoff run build/measured/spandiff-measured.toml --only spec,logic`, which writes to `build/signoff/spandiff-measured`. `make test` runs it after the main sign-off. A corner in `signoff/measured_corners.toml` that the lock also holds must be equal there, and the writer stops once the lock holds every measured corner.

In the scratch run of 2026-12-21 that ended at 09:01 UTC, logic passed 30 of 30 items and spec 30 of 31 at the three corners. The one miss is to_cmos_drive at the fast corner (see cml_to_cmos_1 above), which `signoff/pending` lists under `spandiff-measured:spec:to_cmos_drive` and `plan:corner:fast`.

## Benches and characterisation

The specification's rows are measured by the benches below, which `signoff run` simulates on the netlists that `signoff extract` writes. In each, one cml_bias_1 feeds the VBN rail of every CML cell. The buffer benches drive the cell under test through two cml_buf_1 stages and load it with a third, with 5 fF more on every output. The converter benches drive cml_to_cmos_1 in the same way and load it with inputs of the kit's sg13g2_buf_1 plus 5 fF, and drive cmos_to_cml_1 through two sg13g2_buf_1 and load it with one cml_buf_1 plus 5 fF on each output. There every sg13g2_buf_1 is the netlist that `signoff extract signoff/spandiff.toml sg13g2_buf_1` writes from the kit's layout, so the kit cell carries its parasitics too.

| Bench | Prints | Rows |
|---|---|---|
| `benches/buf.sp` | `swing_v` for Y and Y_N, `tail_ua` and `supply_ua` at both input states, `delay_ps` for the rising and the falling edge | buf_swing, buf_tail, buf_delay |
| `buf_toggle` (`python3 -m spandiff.char.toggle buf_toggle`) | `toggle_ghz`, found by running `benches/buf_toggle.sp` once for each frequency it tries | buf_toggle, buf_toggle_typ |
| `benches/to_cmos.sp` | at 1 GHz, `delay_ps` for each edge and `duty_pct` of cml_to_cmos_1 into one sg13g2_buf_1 input plus 5 fF, its `supply_ua`, and `slew_ratio` for each edge, the 10-90 % slew of a second copy into four sg13g2_buf_1 inputs plus 5 fF over that of sg13g2_buf_1 driving the same load | to_cmos_delay, to_cmos_duty, to_cmos_supply, to_cmos_drive |
| `to_cmos_toggle` (`python3 -m spandiff.char.toggle to_cmos_toggle`) | `toggle_ghz`, the highest frequency at which Y still crosses 10 % and 90 % of VDD, found by running `benches/to_cmos_toggle.sp` once for each frequency it tries | to_cmos_toggle, to_cmos_toggle_typ |
| `benches/to_cml.sp` | at 1 GHz, `delay_ps` of cmos_to_cml_1 for each edge, from the half-supply crossing of A to the crossing of Y and Y_N, `skew_ps` for each edge, the time between Y and Y_N crossing their own DC common modes, `swing_v` for Y and Y_N, `tail_dip` for each edge, the least current of the output stage's tail from that edge to the next over its DC current in the state before, and `cin_ratio`, the charge that A draws along a 2 ns ramp over that of the A pin of sg13g2_buf_1 in the same deck; also the kit buf_1's delay and supply current and the converter's supply current | to_cml_delay, to_cml_delay_typ, to_cml_skew, to_cml_swing, to_cml_tail_dip, to_cml_load |
| `to_cml_toggle` (`python3 -m spandiff.char.toggle to_cml_toggle`) | `toggle_ghz`, the highest frequency at which Y and Y_N still reach 80 % of their DC swing, found by running `benches/to_cml_toggle.sp` once for each frequency it tries | to_cml_toggle, to_cml_toggle_typ |
| `benches/bias.sp` | `tail_ua` of each of four cml_buf_1 on one cml_bias_1, and `startup_ns`, the time from the start of a 100 ns VDD ramp to 90 % of each settled tail current | bias_tail, bias_startup |
| `benches/term.sp` | `line_ohm` of each line of cml_term_50 at its rated 8 mA, and `mismatch_pct`, their difference over their mean | term_ohm, term_match |
| `benches/arrays.sp` | `tail_ua` of each buffer in the buffer arrays and of a buffer fed by each bias array, `rail_gap_pct` of each converter output in the converter arrays, its distance from the rail of its state in percent of VDD with its neighbour in the other state, `to_cml_swing_v` of each output in the CMOS-to-CML arrays with its neighbour in the other state, and `line_ohm` of each line of the termination arrays | array_tail, array_rail, array_to_cml_swing, array_line |
| `benches/row.sp` | `far_tail_ua`, the tail current of the buffer at the far end of cml_row, with the figures around it | row_far_tail |
| `benches/converter_row.sp` | in cml_converter_row, fed from the bias end, with cmos_to_cml_1 driving the buffer and the buffer driving cml_to_cmos_1 at both logic states: `to_cml_swing_v` of each output of cmos_to_cml_1, `tail_ua` and `swing_v` of the buffer, and `rail_gap_pct` of the output of cml_to_cmos_1 | converter_row_to_cml_swing, converter_row_tail, converter_row_rail, and converter_row_swing as a stretch row |

The rows array_tail, array_rail, array_to_cml_swing, array_line, row_far_tail and the converter_row rows are the project's own, in `signoff/spandiff.toml`, with the windows of buf_tail, buf_swing, to_cml_swing and term_ohm. In the array and row benches a buffer's tail current is its static swing over the load resistance, which a lone buffer on a ground of its own and on the same VBN gives as its swing over its tail current.

The logic checks of cml_buf_1, cml_to_cmos_1 and cmos_to_cml_1 feed VBN from cml_bias_1 too (the `fixture` of its entry in `signoff/spandiff.toml`).

The toggle search keeps a bracket of one frequency at which both outputs reach 80 % of their DC swing and one at which they do not, and closes it to 10 MHz by false position. The converters' searches work the same way with their own decks and brackets, cml_to_cmos_1's with its own aim (Y crossing 10 % and 90 % of VDD). Each search is an entry of the table in `spandiff/char/toggle.py`. Each run toggles the input for 10 ns before it measures the last two periods. When the four tails start switching, VBN falls by 2.2 to 3.4 mV and recovers with a time constant of 23 to 29 ns (runs of 60 periods at 5 GHz, on the schematic at both corners and on the extracted chain at the typical corner, made while this bench was changed). The rate is therefore measured before VBN has fully recovered, which gives a rate a little below the settled one.

`make char` runs the buffer, bias, termination, row and both converters' benches with its own ngspice runs, one folder each under `build/char`, on the schematic and on the extracted netlist at every corner, locked and measured. It then checks each kind of figure by a second method and writes `doc/datasheet.md`, which names the command and the dates of the run and of the extraction, and `doc/img/cml_buf_1_toggle.svg`, a picture of both outputs at the toggle rate. Every buffer figure is taken with cml_bias_1 feeding VBN, schematic with schematic and extracted with extracted. The characteriser takes each bench from one table in `spandiff/char/__main__.py`, which names the cells whose netlists the bench includes, so a new cell adds an entry. The converters' datasheet sections set each beside sg13g2_buf_1 at every corner, from the same runs: area, delay, supply current at 1 GHz and input capacitance, and for cml_to_cmos_1 the slew into four sg13g2_buf_1 inputs. The characterisation fails, and leaves the datasheet as it was, when a run fails or a second method disagrees:

| Figure | Second method |
|---|---|
| swing | tail current times the load resistance, which a separate ngspice run of the extracted rppd gives, less twice the high output's drop below VDD (within 1 %) |
| tail current | the tail of the buf bench at each input state against each of the four tails of the bias bench, at the same corner on the same kind of netlist (within 2 %) |
| supply current | equal to the tail current (within 0.5 %) |
| delay | each edge measured again from the written waveform (within 0.2 ps), and the slower edge against the time constant of the cell's own small-signal bandwidth in a separate AC run of the same chain (0.6 to 1.1 times it, since a single pole delays a step by ln 2 times its time constant and a slow ramp by the whole of it) |
| toggle rate | transients at the found rate and at 1.2 times it, measured from the written waveform: the output's frequency within 1 % of the input's, at least 79.8 % of the DC swing at the found rate and less than 80 % above it |
| wiring capacitance of Y and Y_N | an ngspice AC run of the extracted capacitors alone, with 1 V on the net and every other net at ground (within 1 %, extracted netlist only) |
| start-up time | each buffer's start-up measured again from the written waveform, from t = 0 to the first rising crossing of 90 % of its settled tail (within 0.5 ns or 0.5 %, whichever is larger) |
| line resistance of cml_term_50 | a calculation from the kit's rppd model: the sheet resistance of the corner (260 Ohm/sq typical, 286 at wcs, 234 at bcs) over a width widened by 0.006 um twice (once in the subcircuit, once in the model card), plus 35e-6 Ohm m over the width at each head, each with its temperature coefficient from 27 C (within 0.5 %) |
| delay, duty cycle and slew ratio of cml_to_cmos_1, and the delay of sg13g2_buf_1 beside it | each edge measured again from the written waveform (delays within 0.2 ps, the duty cycle within 0.05 points, each slew ratio within 1 %) |
| supply current of cml_to_cmos_1 | the mean of the DC supply current in the two output states plus C V f of the capacitance on Y, from an AC run with Y held at the level of each state (within 10 %) |
| input capacitance of cml_to_cmos_1 and sg13g2_buf_1 | the charge drawn along a 2 ns ramp over the swing against the mean of AC runs at 21 evenly spaced points of the swing (within 5 %) |
| toggle rate of cml_to_cmos_1 | transients at the found rate and at 1.2 times it, measured from the written waveform: Y at least 89.8 % of the way to each rail at the found rate, and less than 90 % above it |
| delay and skew of cmos_to_cml_1 and the delay of sg13g2_buf_1 beside it | each edge measured again from the written waveform (within 0.2 ps) |
| tail dip of cmos_to_cml_1 | each edge measured again from the written waveform (within 0.001), and the output stage's tail alone, swept over its drain and gate voltage in a separate ngspice run and read at the tail node and VBN of each waveform point, against both the dips (within 0.5 %) and the DC tail current with A low (within 0.1 %) |
| swing of cmos_to_cml_1 | for Y and for Y_N, the DC tail current of the state that pulls it low times its load, which a separate ngspice run of the rppd gives at its drop, less both high levels' drops below VDD (within 1 %) |
| supply current of cmos_to_cml_1 and sg13g2_buf_1 | the mean over the same two periods measured again from the written waveform (within 0.1 %), which catches a wrong window or sign but not the circuit |
| input capacitance of cmos_to_cml_1 and sg13g2_buf_1 | the charge drawn along a 2 ns ramp over the swing against the mean of AC runs at 21 evenly spaced points of the ramp, and their ratio against the ratio of the means (within 5 %) |
| toggle rate of cmos_to_cml_1 | as for cml_buf_1, with the converter driven through two sg13g2_buf_1 |
| tail current in cml_row | in the schematic, which has no rail resistance, the near and the far buffer's tail taken as swing over load against the lone buffer's ground current (within 0.5 %) |

The datasheet's Layout section gives the area of cml_buf_1 from its LEF, the wiring capacitance of Y and Y_N with its largest parts, and the extracted toggle rate and delay over the schematic ones at each corner, each against the plan's budget (area at most 300 um², at least 85 % of the toggle rate and at most 1.15 times the delay). A missed budget does not fail the characterisation; the run prints a `char: MISS` line for it at the end, and the budget stays on `signoff/pending`.

The simulator starts cml_bias_1 without its start-up circuit as well: from the zero-current state, the reference's own off-state current starts it within 35 to 68 ns at both corners and at -40 C. `make startup` (`python -m spandiff.char.startup`) therefore judges the start-up where the dead state shows. At each corner it holds the nets that the cell's `*@ dead` lines name (nb at VSS and pg at VDD) with ideal sources and takes the current that those sources deliver. That current must be at least 1 % of the cell's supply current at its operating point, and that operating point must hold each dead net at least 10 % of VDD away from its dead level, so that the kick is compared with the working state. With the start-up circuit it is 63 % at the typical corner, 30 % at the slow one and 109 % at the fast one. Without it, only off-state current flows, and the check fails with "no start-up".

After `signoff run`, `make test` also runs `python -m spandiff.char.compare`, which holds the characteriser's swing, tail current, delay, toggle rate, bias tail current and start-up time, the delay, duty cycle, supply current, slew ratio and toggle rate of cml_to_cmos_1, and the delay, skew, swing, tail dip, input load and toggle rate of cmos_to_cml_1, at each corner to within 0.1 % of the values that signoff's own runs of the same benches printed. It takes each corner from the first of `build/signoff/spandiff/spec/values.csv` and `build/signoff/spandiff-measured/spec/values.csv` that holds it, so the fast corner comes from the scratch run of `make measured`.

## Views

| View | Where | Made by |
|---|---|---|
| Schematic | `cells/NAME.spice` | sized from `study/` |
| Verilog model | `cells/NAME.v` | written with the schematic |
| Layout | `build/gds/NAME.gds`, never committed | `make cells` |
| Block LEF | `lef/NAME.lef` | `make cells`, then `make views` |
| CDL | `cdl/NAME.cdl` | `make cells`, then `make views` |
| Picture | `doc/img/NAME.png` | `make pictures` |

The committed LEF and CDL say that they are generated, and the `[[rebuilt]]` entries of `signoff/spandiff.toml` hold them equal to the ones just built.

## Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project. Its first lines say that it is a deliberate test bug.

| Fault | Caught by |
|---|---|
| Cnt.b lowered to 0.17 um | drc, and `make check-rules` naming Cnt.b |
| Cnt.f lowered to 0.10 um | drc, and `make check-rules` naming Cnt.f |
| M2.b lowered to 0.20 um | `make check-rules` naming M2.b (the tracks do not move) |
| a bias strap moved onto the VSS rail | lvs |
| the substrate tie left out of the frame | drc (LU.b) |
| the buf bench's rising delay ending at the output's falling crossing | spec row buf_delay |
| the to_cmos bench's duty cycle taken between like edges, from a rising half-supply crossing to the next rising one | spec row to_cmos_duty |
| the to_cml bench's skew taken between like edges, Y's rising crossing of its common mode against Y_N's rising one | spec row to_cml_skew |
| the characteriser reporting the faster edge as the slower one | `make unit` naming test_slower_edge_is_reported |
| the start-up circuit removed from cml_bias_1 | `make startup`, which says "no start-up" |
| the line on A of cml_term_50 drawn 6 um wide (7.2 mA in rppd) for its declared 8 mA | `make cells`, which stops at "XR1: w 6.0 carries less than its 8.0 mA" |

The findings of the design reviews and the test that covers each are in `doc/design_review.rst`.
