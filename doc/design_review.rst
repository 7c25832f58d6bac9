Design review findings
======================

These tables list the faults that reviews of the spandiff plan found. You read
one row for each finding, with the case that failed, its severity, the fix that
the project took and the test or sign-off check that covers the fix. When a
part is not built yet, the last column says so and names the row of
``signoff/pending`` that stays open until the part is built. Findings R1 to R11
are those of the Design review of the first plan. Cases S1 to S4 were raised
after it, D1 and D2 come from the Review of the placement and bias change,
T1 to T4 from the Review of the converters and the routing over the rows,
K1 to K4 from the review that built the kit's standard-cell netlists, and L4
from the Review of the Liberty and the routed block. L6 was raised after it.
Those tables add a status.

First design review
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - At the slow corner a beta-multiplier bias gave 17 % more current and
       the rppd loads 9 % more resistance, and the cml_buf_1 swing reached
       0.451 V against 0.44 V.
     - medium
     - The swing window is 0.34 to 0.46 V. cml_bias_1 and the buffer were
       studied together at both corners before layout
       (``study/bias_op.md``): the tail falls by 5.7 % from the typical to
       the slow corner, and the swing is 0.359 V typical and 0.369 V slow.
     - Spec rows buf_swing and bias_tail, met at both corners with
       cml_bias_1 feeding the extracted buffer (swing 0.355 V typical and
       0.364 V slow, ``doc/datasheet.md``). to_cml_swing is met by the
       extracted cmos_to_cml_1 at both corners (``doc/datasheet.md``).
   * - R2
     - With body effect the pair leaves the 40/0.3 tail at its knee at the
       slow corner, and the mirror loses 14 % (344 to 365 uA against a
       360 uA floor).
     - medium
     - The tail was first drawn at 130.56/0.3 in 48 fingers of 2.72 um,
       since the plan's 60/0.3 still gave a Vdsat of 0.189 V at the slow
       corner against 0.17 V. It is now 76.16/0.13 in 28 fingers of the same
       width (D2). cml_bias_1 sets VBN through a replica on a quarter of
       those fingers, held at the tail's own drain voltage.
     - ``study/buf_op.md`` (Vdsat 0.167 V at the slow corner, replica within
       1 mV of the tail node) and ``tests/test_run_buf_op.py``. Spec rows
       buf_tail and bias_tail are met at both corners (399.2 uA typical and
       375.5 uA slow in the buf bench, ``doc/datasheet.md``).
   * - R3
     - In cmos_to_cml_1 the complementary inputs cross at 0.54 V, where the
       tail current falls to 138 uA and the output common mode jumps about
       150 mV at each edge.
     - medium
     - The pre-stage of cmos_to_cml_1 is the level shift (T3). Its outputs
       P and P_N drive the output stage and cross at 1.042 and 1.087 V
       typical and 0.919 and 0.972 V slow, and the output stage's tail
       keeps at least 0.923 of its settled current during an edge in the
       schematic (``study/to_cml_op.md``).
     - Spec row to_cml_tail_dip, met at both corners after extraction
       (``doc/datasheet.md``), and the crossing target of
       ``study/run_to_cml_op.py``, which fails below 0.85 V at the slow
       corner.
   * - R4
     - Lowering M2.b moved no shape, and a lookup of M2_b missed the deck key
       Mn_b. Contacts spread evenly in a column stayed 0.18 um apart with
       Cnt.b lowered to 0.17 um.
     - high
     - Each entry of ``rules/sg13g2.toml`` names its deck key, and a key
       that the deck lacks fails. Contact columns are drawn at a pitch of
       Cnt.a plus Cnt.b, and diffusion contacts at Cnt.f from the gate.
     - The planted faults cnt_b_lowered and cnt_f_lowered fail drc and the
       rule-table check, which names the rule. m2_b_lowered fails the
       rule-table check, which names M2.b. ``signoff run`` runs all three,
       and ``tests/test_rules.py`` and ``make check-rules`` hold the table to
       the deck.
   * - R5
     - A kit cell beside a block breaks NW.d, M1.b and NW.f, because the kit
       NWell reaches 0.24 um past its side and the kit rails run flush.
     - high for the routed block
     - A block keeps a halo of two sites (0.96 um) from any kit cell, and
       blocks abut only blocks.
     - ``tests/test_template.py`` holds the halo to two sites. The DRC of the
       routed OpenROAD block is not built yet (``plan:block:routed``).
   * - R6
     - cml_term_50 as a 10 um by 1.65 um rppd read 54.5 Ohm at the slow
       corner against 55 Ohm, and its 8 mA a leg needs 6.7 um of width and
       27 head contacts.
     - medium
     - cml_term_50 has one rppd of 9.5 x 1.485 um on each line, 47.96 Ohm
       at the typical corner and 52.25 Ohm at the slow one, with 28
       contacts in each head (8.4 mA). Its VDD heads join a Metal2 strap
       that is 4.07 um high with the rail. ``spandiff/devices.py`` and
       ``spandiff/route.py`` stop the build when the rppd, a head, a plate,
       its Via1 cuts or the strap is rated below the declared current.
     - Spec rows term_ohm and term_match at both corners (``benches/term.sp``),
       the calculation of the line resistance from the model values in ``doc/datasheet.md``,
       ``tests/test_layout.py`` for the heads, plates and strap, and the
       fault term_line_narrow.
   * - R7
     - Metal1 takes its share of a rail's current by conductance and reached
       1 mA/um on a 0.48 um rail. Three buffers fed from one end lifted VSS
       by 4 mV at the slow corner.
     - medium
     - Rails are 0.96 um wide on Metal1 and Metal2. ``template/diff.toml``
       gives Metal1 a 0.55 share and allows 1.6 mA of cells between two
       feeds, with the bias cell next to a feed.
     - ``tests/test_template.py`` holds the rail rating of 1.745 mA against
       the 1.6 mA feed budget. cml_row (one bias cell and three buffers on
       one feed, extracted with rail resistance) keeps the far buffer's tail
       at 384.1 uA (typical) and 365.0 uA (slow), 1.56 % and 1.26 % below
       the buffer next to the bias cell, in the project's spec row
       row_far_tail (``benches/row.sp``).
   * - R8
     - cml_to_cmos_1 as first sized rose 105 ps and fell 65 ps after its
       input at 1 GHz, a 46.0 % duty cycle against a 45 % floor before
       parasitics.
     - low, likely medium after extraction
     - The edges were balanced in the schematic before layout. With the
       output inverter's PMOS at 5.61 um (inv_4's is 4.48 um) and inv_2's
       NMOS of 1.48 um, the duty cycle is 48.60 % typical and 50.88 % slow
       (``study/to_cmos_op.md``, which gives the other sizings tried).
     - Spec row to_cmos_duty, met after extraction at 48.19 % typical and
       50.83 % slow (``make char`` on 2026-12-21, ``doc/datasheet.md``).
       Fault to_cmos_duty_like_edges takes the duty cycle between like
       edges, and the row must fail.
   * - R9
     - cml_buf_1 with 13 tail fingers and 3 for each pair half needs 28 sites
       (13.44 um) in one row, not 12 um.
     - low
     - The budget was restated to about 16 x 11.34 um. The 48-finger tail of
       R2 made the first cell 41.28 x 11.34 um. With the tail at 0.13 um
       (D2) and split into halves outside the pair, the cell is 24.48 x
       11.34 um, within the plan's later area budget of 300 um².
     - The sign-off figure cml_buf_1.area_um2, now 277.6 um², and the
       Layout section of ``doc/datasheet.md``.
   * - R10
     - cmos_to_cml_1 with an input stage as light as buf_1 took 209 to 233 ps
       at the slow corner against a 130 ps limit.
     - medium
     - The row to_cml_delay is at most 250 ps at both corners and 170 ps at the
       typical corner. 130 ps remains as a stretch row. The drawn
       cmos_to_cml_1 takes A straight into its pre-stage (T3) and has no
       inverter in its path.
     - Spec rows to_cml_delay and to_cml_delay_typ, met at both corners
       after extraction, and the 130 ps stretch row with them
       (``doc/datasheet.md``).
   * - R11
     - cml_term_50 carried the VBN rail without a VBN port, and its LEF,
       schematic and Verilog could not agree.
     - medium
     - Each cell has a VBN port, also where the rail only passes through.
       cml_buf_1 has it in its schematic, Verilog model and LEF.
     - The lvs and lef checks of cml_buf_1, cml_bias_1 and cml_term_50 in
       ``signoff run``.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 28 10 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Status
     - Covered by
   * - S1
     - cml_term_50 has no rated path for its 8 mA a leg. Its LEF offers only
       the rails and VBN, the 0.96 um VDD rail is rated 1.7 mA and a 0.20 um
       Metal2 track carries 0.4 mA.
     - medium
     - The VDD strap of cml_term_50 is part of the VDD pin in its LEF, so
       that a feed from above lands on it, and with the rail it carries
       8.1 mA, one line's current. Each line's head runs into the channel as
       a 9.44 um Metal1 plate under a Metal2 plate of the same width on 115
       Via1 cuts, which is the pin of A or A_N. The strap is rated for one
       line, so a block must land a feed over each resistor rather than at
       one end of the cell.
     - fixed
     - ``tests/test_layout.py`` for the plates, cuts and strap, including a
       case just past each rating. The fault term_line_narrow draws the
       line on A 6 um wide (7.2 mA) and ``make cells`` stops.
   * - S2
     - The router drew CML current paths at fixed widths, below the 460 uA
       that they carry.
     - medium
     - Each net declares its DC current in the schematic
       (``*@ current NET VALUE``), and the Metal1 risers, rppd heads and
       number of 0.20 um Metal2 tracks follow from it (two tracks for
       460 uA). One Via1 cut a track (0.4 mA) holds, since a riser carries
       at most the share of its column. Where two risers of a net come
       closer than V1.b and one cut is dropped, the cut that is kept must
       carry the current of both, or the build stops with the net's name.
     - fixed for cml_buf_1
     - ``tests/test_layout.py`` and ``tests/test_rows.py``, with a bridged
       pair of risers just past 0.4 mA in both orders. The build stops
       when a path does not fit.
   * - S3
     - The side keep-out ignored wide-metal spacing, and a row with one
       order of cells cannot show the fault.
     - high
     - Metal keeps half its wide-metal space from a side (Metal1 0.11 um
       from M1.e, Metal2 0.12 um from M2.e). Arrays that abut each cell with
       itself and with its mirror image come with cml_row.
     - fixed for the cells drawn so far
     - ``tests/test_template.py`` for the keep-out. drc and lvs in
       ``signoff run`` on cml_buf_1, cml_bias_1 and cml_term_50 each beside
       itself and beside its mirror image, and on cml_row, with spec rows
       array_tail and array_line on each slice. cml_to_cmos_1 and
       cmos_to_cml_1 are drawn beside themselves and beside their mirror
       images, with spec rows array_rail and array_to_cml_swing, and
       cml_converter_row holds both converters with the bias cell and a
       buffer. No one row holds every cell, since together they draw more
       than one feed step (``plan:array:cml_row``).
   * - S4
     - The CML benches defined the load of a cell but not its driver.
     - medium
     - Each CML input is to be driven through two extracted cml_buf_1
       stages, each loaded with the next stage plus 5 fF, and measured at
       the pins of the cell under test.
     - fixed
     - ``benches/buf.sp`` and ``benches/buf_toggle.sp`` drive the cell
       under test through two cml_buf_1 stages and load it with a third,
       each output with 5 fF more. ``benches/to_cmos.sp`` and
       ``benches/to_cmos_toggle.sp`` drive cml_to_cmos_1 through two
       cml_buf_1 stages in the same way. cmos_to_cml_1 takes a CMOS input,
       so ``benches/to_cml.sp`` and ``benches/to_cml_toggle.sp`` drive it
       through two sg13g2_buf_1 extracted from the kit's layout, and load
       it with one cml_buf_1 plus 5 fF on each output.

Review of the placement and bias change
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 28 10 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Status
     - Covered by
   * - D1
     - A replica removes the stand-in's Vds offset, so the spread of a
       beta-multiplier reference reaches the tail. At a slow-to-typical
       ratio of 1.10 to 1.17 the slow tail reached 441 to 468 uA and the
       slow swing 0.451 to 0.477 V.
     - medium
     - cml_bias_1 is a beta multiplier with its rppd in the source of the
       wider PMOS, which works in moderate inversion. Its current changes by
       -0.2 % from the typical to the slow corner, and the tail by -5.7 %
       (ratio 0.943), with a typical swing of 0.359 V (``study/bias_op.md``,
       schematic). A PMOS-input amplifier sets VBN until the source of a
       replica pair half equals that of a reference branch, so a quarter of
       the tail runs at the tail's own drain voltage (within 1 mV of the
       buffer's tail node). The feed budget counts a buffer at the 460 uA
       limit of its tail, three buffers a feed.
     - fixed
     - ``study/bias_op.md`` and ``tests/test_run_bias_op.py`` hold the ratio
       to at most 1.12 and the typical swing to 0.35 to 0.39 V. Spec rows
       buf_swing, buf_tail and bias_tail at both corners, with cml_bias_1
       feeding the buffer in every bench (``doc/datasheet.md``).
       ``tests/test_template.py`` holds the rail rating against the 1.6 mA
       feed budget. In cml_row, three buffers and the bias cell on one feed,
       the far buffer keeps 384.1 uA (typical) and 365.0 uA (slow), and
       with VBN forced until the buffer next to the bias cell carries
       460 uA, the far one carries 452.2 and 453.8 uA (``benches/row.sp``).
   * - D2
     - At 11.34 um height and 300 um² the N row holds at most 32 tail
       fingers of 0.3 um, and 87.04/0.3 in 32 fingers has a slow Vdsat of
       0.177 to 0.179 V. A re-size bound only by buf_tail and buf_swing
       picks a 3-finger tail in triode with nothing failing.
     - medium
     - The re-size keeps a Vdsat of at most 0.17 V at the slow current that
       cml_bias_1 delivers. The tail is 76.16/0.13 in 28 fingers (0.167 V
       at 377 uA). 24 fingers reach 0.1699 V, 0.1 mV from the bound. At the
       0.13 um tail VBN rose to about 0.49 V and the bias amplifier's offset
       to 7 mV, so its NMOS mirror is now 0.5/1 um.
     - fixed
     - The Tail size table of ``study/buf_op.md`` (every size from 16 to 36
       fingers at 0.13 um and two at 0.3 um, judged at both corners) and
       ``tests/test_run_buf_op.py``. The area figure ``cml_buf_1.area_um2``
       is 277.6 um². The layout-loss budget, which the re-placement alone
       missed, is met since the routing over the rows (T4).


Review of the converters and the routing over the rows
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 28 10 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Status
     - Covered by
   * - T1
     - cml_to_cmos_1 with inv_2 as its output inverter drives four
       sg13g2_buf_1 inputs plus 5 fF with a rising edge of 139 ps against
       buf_1's 123 ps at the typical corner, a slew ratio of 1.14 against
       at most 1.0, before extraction. The mirror's output falls only to
       the tail node, so the inverter's PMOS never gets full drive.
     - high
     - The inverter has a PMOS of 5.61 um in three fingers and inv_2's
       NMOS of 1.48 um, wider than the plan's inv_4 PMOS so that the duty
       cycle stays inside 48 to 52 % (R8). O falls to 0.227 V typical and
       0.125 V slow. The tail carries 146.7 and 187.5 uA in the two output
       states at the typical corner and 126.2 and 172.5 uA at the slow
       one, in triode with A high at the slow corner (Vds 0.103 V against
       a Vdsat of 0.167 V).
     - fixed
     - Spec row to_cmos_drive: 0.945 typical and 0.759 slow after
       extraction, both at the falling edge (``make char`` on 2026-12-21,
       ``doc/datasheet.md``). The study ``study/to_cmos_op.md`` gives the
       tail current in each state and the sizings tried.
   * - T2
     - The cmos_to_cml_1 budget of 350 um² cannot hold a full cml_buf_1
       stage (277.6 um², its N row full) and four input NMOS of at least
       1.59 um each. The sum of their widths needs at least 370 um², and
       the placer drew such a netlist 41.76 um wide (473.6 um²) before
       any level shift.
     - high
     - The output stage drives one cml_buf_1 only. It runs on 16 of the
       buffer's 28 tail fingers with rppd loads of 3.6 um, which keeps
       the swing near 0.39 V, and the budget is 460 um². The cell is
       39.84 x 11.34 um (451.8 um²).
     - fixed
     - The goal on ``cmos_to_cml_1.area_um2`` (at most 460 um²) in
       ``signoff run``, and spec row to_cml_swing at both corners after
       extraction.
   * - T3
     - The plan named no level shift for cmos_to_cml_1. Drivers pulled
       down to a raised rail took 561 to 642 ps at the slow corner, and a
       PMOS clamp left one edge crossing at 0.61 V. A CML pre-stage met
       the rows in the schematic (234 ps slow, 161 ps typical, skew at
       most 18 ps, output-stage tail dip 0.92), with 9 to 16 ps left for
       the layout.
     - medium
     - The plan's form, an input inverter and a driver switching the
       pre-stage rail to rail, was drawn first. It met every row in the
       schematic but took 203 ps typical and 283 ps slow after
       extraction and loaded A 2.27 times as much as sg13g2_buf_1, since
       its CMOS gates cross the channel on Metal1 risers beside their
       outputs, and no layout of it that was tried met the load row
       (``study/to_cml_layout.md``). The drawn pre-stage takes A against
       a reference 0.3 V below VDD, so that A sees one NMOS gate. Its own
       tail dips only at the falling edge, to 0.75 typical and 0.69 slow
       of its settled current, and it leaves saturation with A low at the
       slow corner.
     - fixed by another form
     - Spec rows to_cml_delay, to_cml_delay_typ, to_cml_tail_dip and
       to_cml_load at both corners after extraction
       (``doc/datasheet.md``). ``study/to_cml_op.md`` sets both forms
       side by side in the schematic and gives the pre-stage's dip and
       the output common mode during an edge.
   * - T4
     - Joining the pair's sources over the N row does not reach the
       layout-loss budget. With the output-to-tail capacitance cut to the
       fingers' share the extracted buffer takes 1.21 and 1.23 times its
       schematic delay (typical and slow), and with every input-to-tail
       capacitor removed as well 1.157 and 1.171 times, against 1.15. The
       plan also reserved tracks over another net's Metal1.
     - medium
     - Tracks 3 to 9 and 17 to 23 carry a net over its own row wherever
       no Via1 of another net lies under them, and the tail joins the
       pair's sources on tracks 5 and 6. The pair draws its source
       contacts in the lower half of each finger and its drain contacts in
       the upper half, contacts each gate at the pad away from the axis,
       and the channel takes the track beside VBN last. Y carries 1.341 fF
       of wiring (0.117 fF to the tail), against 2.977 fF (1.785 fF) before.
     - fixed
     - ``make char`` on 2026-12-20 at 23:32 UTC: 90.25 % and 89.14 % of
       the schematic toggle rate, 1.099 and 1.112 times the schematic
       delay (``doc/datasheet.md``). The options studied, with their cost
       in series resistance and junction capacitance, are in
       ``study/buf_layout.md``. ``tests/test_rows.py`` holds the tail over
       the N row and the drain and source columns apart.


Review of the kit's standard-cell netlists as input
---------------------------------------------------

Each of the 84 subcircuits of the kit's standard-cell CDL was renamed, given
a VBN port and built with ``spandiff build``. 60 built and passed drc, lvs,
lef and original in a scratch ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 28 10 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Status
     - Covered by
   * - K1
     - 16 flip-flops, latches and clock gates stopped with an IndexError in
       ``mos()``. A 0.42 um finger holds one diffusion contact, and the split
       into source and drain halves left both halves empty; the current
       test passed because the column carried almost nothing.
     - high
     - A column splits only where each half keeps at least one contact and
       half the contacts carry its current.
     - fixed
     - ``tests/cases/build/narrow_pair.spice`` and the split tests in
       ``tests/test_rows.py``. In a scratch ``signoff run --only
       drc,lvs,lef`` (2026-12-21), the 16 cells and the narrow case passed
       every item.
   * - K2
     - fill_1, fill_2, fill_4 and fill_8, which hold no devices, stopped
       with a ValueError.
     - low
     - A netlist with no devices is refused with one message: a fill cell's
       width is in its layout, not in its netlist.
     - fixed
     - ``tests/cases/build/no_devices.spice`` in ``tests/test_layout.py``,
       and the listed misses of ``tests/test_kit_cdl.py``.
   * - K3
     - mux4_1 gave no result after 300 s. The track search may take 20000
       tries in each pad stage of each of 40 placements, and on mux4_1 2000
       tries took about 30 s, since every try worked out each clash again.
     - medium
     - Every search of the placer and the router stops at a count (README,
       Describing a cell), and each clash is worked out once a search.
       mux4_1 stops with one message after 5000 tries over 4 placements.
       The longest build of a kit cell took 0.54 s (kit_sdfbbp_1, in the
       clean-clone CI run of 2026-12-21 at 06:34 UTC).
     - fixed; mux4_1 stays a listed miss
     - ``tests/test_search.py`` (each count just past its limit) and
       ``tests/test_kit_cdl.py``. Since the nb mirror of cml_bias_1 was
       lengthened (L4), its order search reaches the count of 600 orders,
       which ``tests/test_search.py`` lists as a miss.
   * - K4
     - On a fresh clone after ``make cells``, ``make unit`` failed in the
       study driver tests, which read ``build/extracted/sg13g2_buf_1.spice``,
       and so did the fault char_faster_edge on signoff's clean copy.
     - medium
     - The study driver tests hand the runners a stand-in netlist, and
       ``make signoff`` runs ``make extract`` first.
     - fixed
     - ``make cells`` then ``make unit`` and ``make signoff`` on a fresh
       clone.


Review of the Liberty and the routed block
------------------------------------------

Rows L1 to L3 and L5 belong to the block and the Liberty, which are not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 28 10 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Status
     - Covered by
   * - L4
     - A trial fast corner (ff, 1.32 V, -40 C, rppd at bcs) failed two
       locked rows on the drawn cells: term_ohm 44.02 Ohm against 45, and
       to_cmos_drive 1.111 against 1.0. buf_tail and bias_tail reached
       455.8 and 456.2 uA against 460.
     - medium
     - The fast corner is measured beside the locked ones
       (``signoff/measured_corners.toml``, ``make measured`` and ``make
       char``). cml_term_50's lines are 1.555 um long: 49.87, 54.40 and
       45.73 Ohm at the typical, slow and fast corners after extraction.
       The nb mirror of cml_bias_1 is 1 um long and XR1 12.8 um: buf_tail
       reads 401.3, 389.9 and 441.4 uA, and bias_tail 441.9 uA at the fast
       corner. cml_to_cmos_1 is not re-sized: its twelve sizings and three
       other forms in the study at three corners each miss the duty
       window of 48 to 52 % at the fast corner, and some also draw over
       200 um² or are refused by the build. to_cmos_drive reads 1.137 at
       the fast corner after extraction (0.997 in the schematic). The
       study's narrow-pair form, drawn and extracted in a scratch run on
       2026-12-21 (not committed), gave slew ratios of 0.61 and 0.78 at
       the fast corner but delays of 205 and 210 ps at the slow corner
       (to_cmos_delay at most 180 ps) and 242 uA at the fast corner.
     - term_ohm and the tails fixed; to_cmos_drive open
     - The scratch ``signoff run`` of ``make measured`` that ended at
       09:01 UTC on 2026-12-21: spec 30 of 31 and logic 30 of 30 at three
       corners, with to_cmos_drive the miss. ``signoff/pending`` keeps
       ``plan:corner:fast`` and ``spandiff-measured:spec:to_cmos_drive``
       until it holds. The sizing rows and forms are in the cml_to_cmos_1
       study.
   * - L6
     - The documents did not say that windows are missed between the corners
       and under device mismatch.
     - low
     - The README's Corners section and the datasheet say so.
     - documented
     - ``tests/test_char.py`` reads the datasheet's text.
