Design review
=============

The library was planned in one review round before any design work, and the
rows below keep what it found. Rows 1 to 11 come from that round. Rows 12 to
15 come from the first sign-off runs of inv_1 and the tap, rows 16 to 20
from the review of the plan as those two cells changed it, and rows 21 to 24
from the second round, which worked the first-release functions through the
plan's one drawing engine for every function. Rows 25 and 26 come from the
first sizing runs of the central cells. Rows 27 and 28 come from the first
flow runs of the control block, rows 29 to 32 from the review of the
platform and block plan, and row 33 from the first sizing of the rest of
the core. Rows 34 to 38 come from the third round, which read the plan for
the second release, and rows 39 to 48 from the repairs of the buffers,
decaps, fill_1, pins and met1 use that the second review asked for, and
from the CI time that they took. Rows 49 to 59 come from the repairs of the
user's path, the house and the characterisation budget, with the faults
that a design review of their plan showed (rows 52, 58 and 59), and row 60
from the abutment sample that the new cell order drew. Rows 61 to 65 come
from the cells aimed at 5 V, rows 63 and 64 from a design review of their
tapered stacks. Rows 66 to 76 come from the fast corners and the
characterisation budget, with the study of the table rule against its
reference (``make char-study``), and rows 77 to 82 from the pins on the grid
and the gate contacts. Rows 83 to 93 come from the stacked cells sized with
paths of equal pull, with the schematic probe of the two rules and a design
review of the plan (rows 85 to 91), rows 94 to 98 from a design review of
the shared inner nodes and the grid router, row 99 from a clean-clone CI
of the router, row 100 from the Verilog models of the cells without an
output, and row 101 from three statements narrowed. The last
column says which test or run covers each row today and which coverage is
still pending (see ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The skew yield was held at both typical corners, but each cell is
       balanced at one supply. An inverter at P/N 2.75 measured 0.4% skew at
       3.3 V and 20.8% at 5.0 V, so no ratio passes both.
     - high
     - One yield per supply, over the cells aimed at that supply, held only at
       that supply's typical corner. A cell aimed at 5 V is its own cell
       (suffix ``_5v``).
     - Now: ``signoff`` spec rows ``skew_yield_3v3`` and ``rise_yield_3v3``
       at tt_025C_3v30, ``skew_yield_5v`` and ``rise_yield_5v`` at
       tt_025C_5v00, and a stretch row for each cell. inv_1, balanced at
       3.3 V, misses its stretch row at both 5 V corners (-13% and -17% in the
       run of 2026-12-20), and inv_1_5v, balanced at 5 V, measured 8.7% at
       tt_025C_3v30 (row 62).
   * - 2
     - a21oi_1 with unit devices cannot be balanced by one ratio (A1 arc near
       P/N 2.5, B1 arc near 4.5, best worst-arc skew 23% to 28%).
     - high
     - Every device is sized by its series-stack depth: A1 and A2 nfets at
       2 w_n, all three pfets at 2 ratio w_n.
     - Now: ``tests/test_model.py`` checks the stack depths that the function
       table's rule gives the a21oi networks. Pending: a21oi in the table,
       a21oi_1 itself and the skew rows. Replaced by the rule of equal pull
       (row 83), which draws B1's nfet at half of A1's.
   * - 3
     - The tap cell had four supply ports, but its layout ties nwell to VPWR
       and the substrate to VGND, so LVS saw two nets with four labels.
     - high
     - The tap has VPWR and VGND only, with its wells unlabelled.
     - Now: ``signoff`` lvs on ``uctox_hv__tapvpwrvgnd_1`` and
       ``tests/test_model.py``.
   * - 4
     - The wells were left out of the LEF and the technology LEF had no nwell
       layer, so OpenROAD gave no instance a VPB or VNB term and
       ``OBS LAYER nwell`` raised ODB-0176.
     - high
     - VPB on nwell and VNB on pwell as LEF pins inside the prBoundary, with
       the nwell OBS beside them. The technology LEF defines nwell and pwell as
       MASTERSLICE, and the PDN joins the wells to the rails.
     - Now: ``signoff`` lef and lvs, and ``tests/test_nwell_obs.py`` with the
       ``dropped_nwell_obs`` fault. Pending: the technology LEF, the PDN and
       the routed check come with the platform.
   * - 5
     - The solved ratio reached the layout but not the schematic, so the CDL
       pfets were 7% narrower than the drawn ones.
     - high
     - The cell model is the one source of every view, and reads the
       committed sizing record.
     - Now: ``signoff`` lvs on inv_1 drawn from ``views/sizing.yaml`` (pfet
       1.52 um at ratio 2.764), and ``tests/test_model.py``, which checks that
       the CDL carries the recorded width.
   * - 6
     - Builds wrote into the committed ``views/``, so the rebuilt check could
       never fail.
     - high
     - Every step writes into ``build/``; ``make views`` copies
       ``build/views/`` over ``views/``; ``[[rebuilt]]`` compares the two.
     - Now: ``signoff`` rebuilt on the CDL, .mag, LEF, ``paths.md``,
       Liberty, Verilog, the sizing record and the skew bench.
   * - 7
     - CI re-ran the sizing loop, which alternates near a snap midpoint, so a
       recorded round count made rebuilt fail.
     - high
     - ``make size`` is a design step whose record holds only ratio and skew;
       CI runs ``make sizing-check``.
     - Now: ``make sizing-check`` in CI, which also rebuilds the record for
       ``signoff`` rebuilt, and ``tests/test_sizing.py`` (one step off and just
       past in both directions, the cycle rule, the round limit, missing and
       garbled records).
   * - 8
     - The reversed-ratio fault drew inv_1's pfet at 0.26 um, below the
       thick-oxide diffusion width and the smallest pfet model bin, so ngspice
       stopped. A yield row alone also cannot tell a slow rise from a slow
       fall.
     - high
     - The patch swaps the committed widths without the loop; the bench
       prints a signed skew and ``rise_yield_pct``.
     - Now: the ``reversed_ratio`` fault fails ``spec:rise_yield_3v3`` at
       tt_025C_3v30. Its wide nfets are split into fingers to fit the 0.55 um
       n band, as every wide device is.
   * - 9
     - Magic regrows the thick-oxide marker 0.05 um to 0.2 um inside the cell,
       so abutted cells leave gaps under the 0.7 um marker spacing.
     - high
     - The drawn marker, edges on the prBoundary, is kept as Magic's HVI mask
       hints.
     - Now: ``signoff`` drc and abutment. Pending: the routed block.
   * - 10
     - ORFS removes buffers, resizes gates and buffers ports, so the block can
       lose buf_2 or buf_4.
     - medium
     - The block's instances are marked dont_touch before floorplan, and the
       block step fails when a row cell is missing.
     - Pending: the block.
   * - 11
     - The CI budget is narrow: 43 to 52 minutes with characterisation, the
       block and ``signoff run``, and 676 abutment junctions for 13 row cells
       against the 500 of an ordinary run.
     - medium
     - Workers load models once, each stage prints its time, budgets are
       measured under ``taskset -c 0,1``, and only a release run covers every
       abutment pair.
     - Now: stage times in the CI log and the README's budget table.
   * - 12
     - Implant and tip-implant bands drawn from rail edge to rail edge met a
       tap in the next row at a corner, because the tap carries the other
       implant near each rail (first ``signoff`` abutment run: 42 nsdm.1 and
       psdm.1 hits, hvntm.1 and hvntm.2).
     - high
     - The bands stop half their spacing short of the rail edges (0.19 um for
       nsdm and psdm, 0.35 um for hvntm), and the tap's bands stop 0.38 um
       short of the logic cells' split at the nwell bottom.
     - Now: ``signoff`` drc and abutment.
   * - 13
     - The inverter's output bar, centred on its column, ended 0.065 um from
       the side, so a mirrored neighbour broke li.3 (0.13 um).
     - high
     - Every li1 shape but the rails stays 0.085 um from the sides (the
       generator refuses a cell that doesn't), and a pin holds an mcon square
       centred on its column instead of being centred itself.
     - Now: ``signoff`` abutment and ``tests/test_model.py``.
   * - 14
     - The hv diffusion, tip-implant and gate-length rules that the generator
       draws to are absent from ``sky130A_mr.drc``, so a table citing only
       that deck could not name them.
     - medium
     - Each rule names its kit file: ``sky130A_mr.drc``, the full KLayout
       deck ``sky130A.lydrc``, or Magic's tech file.
     - Now: ``tests/test_rules.py``.
   * - 15
     - Magic 8.3.629's ``lef write -hide`` writes no nwell OBS where VPB is a
       port, and for unlabelled wells it writes every well-plane tile under
       ``LAYER nwell``, the pwell grown around a p-tap included. The plan's
       statement that our nwell OBS is what Magic writes holds only for
       unlabelled nwell that crosses the prBoundary.
     - medium
     - The nwell test compares a tap with its nwell out on three sides and a
       labelled inverter with its nwell inside, and counts as Magic's nwell
       OBS only the rectangles on drawn nwell.
     - Now: ``tests/test_nwell_obs.py`` and the ``dropped_nwell_obs`` fault.
   * - 16
     - fill_1 can't be clean. Alone it is narrower than hvi.1 (0.48 um
       against 0.6 um). Without an hvntm band it leaves a 0.48 um hvntm gap
       between two logic cells (hvntm.2), and with one it is a 0.48 um island
       between two taps (hvntm.1). A tap can't carry the band, which must stay
       clear of its p-tap.
     - high
     - fill_1 draws hvi and nwell 0.33 um past each side edge and hvntm
       0.11 um past, as the kit's thick-oxide fill_1 does, so alone it is
       1.14 um of hvi and 0.70 um of hvntm, and beside its neighbours the
       shapes merge with theirs (row 36).
     - Now: ``signoff`` drc and abutment on fill_1, its supply row in the
       ``fill_3v3`` bench, and ``tests/test_model.py``.
   * - 17
     - At a row end a logic cell's pdiff, 0.185 um from the side, has only
       0.185 um of nwell around it, under hvdifftap.17's 0.33 um (Magic full
       DRC and the full KLayout deck with FEOL on, in the review's five-row
       array).
     - high
     - The tap closes both ends of every row (``taps.endcap`` in the
       template), which is clean in the same array.
     - Pending: the platform and ``signoff`` routed.
   * - 18
     - With w_n = 0.60 um one finger pair held ratios up to 3.1, but in the
       review's ngspice probe (schematic inverter, tt, 3.3 V, 0.387 ns ramp) it
       balanced at 3.27 into 2.2 fF and 3.13 into 5 fF, so sizing could leave
       the band.
     - medium
     - w_n = 0.55 um and the nwell bottom at 1.515 um give a 1.91 um pfet
       band, ratios up to 3.47.
     - Now: ``tests/test_model.py`` draws ratio 3.48 and refuses 3.49.
   * - 19
     - The template's 56 sites was read as a tap pitch, but OpenROAD's
       ``tapcell -distance`` places a tap every two distances in a row, so a
       row start could be 26.88 um from a tap.
     - low
     - The template gives 28 sites (13.44 um), the value passed to
       ``tapcell -distance``, with the tap as endcap.
     - Pending: the platform and ``signoff`` routed drc.
   * - 20
     - Input A's pad held no mcon centred on a met1 track once the track
       offset was chosen (0.185 um puts tracks at 1.295 um and 1.665 um, and
       the pad ran from 1.245 um to 1.58 um).
     - low
     - The template fixes the met1 offset at 0.185 um, which keeps tracks at
       the same cell y in a flipped row, and the input pad grows over the
       mcon square of the nearest track.
     - Now: ``tests/test_model.py``.
   * - 21
     - Every shared diffusion between series devices was left without a
       contact. In a21oi_1 the pull-up node touches three pfets, so any
       common path puts it twice in the p row, and with A1 = 1, A2 = 0,
       B1 = 0 the conducting pull-up ends in an isolated diffusion and Y
       floats. nand2_1's nfets (2 x 0.55 um in a 0.55 um band) are drawn as
       two finger groups with two inner nodes where the CDL had one, and
       netgen merges only parallel devices, so LVS fails.
     - high
     - A shared diffusion stays without a contact only when its net touches
       exactly those two device terminals, and every other one gets a
       contact column. The CDL writes each finger group of a series stack as
       its own stack.
     - Now: ``signoff`` lvs on a21oi_1, whose n stacks are two whole stacks
       with uncontacted inner nodes and whose pull-up inner nodes touch three
       devices each and carry contacts (``views/paths.md``), and
       ``tests/test_model.py`` on the stacks of the a21oi model. The
       contact-fill check lets a diffusion between two gates go uncontacted
       and fails any other region without a licon. Pending: nand2_1 and
       nor2_1 with the rest of the core.
   * - 22
     - Full-height gate columns can't pair unequal finger counts. nor2_1's
       nfets are one 0.55 um finger each and its series pfets two 1.43 um
       fingers each, so four full columns give the nfets either 0.275 um
       fingers (under hvdifftap.14 and the 0.42 um model bin) or twice their
       CDL width.
     - high
     - A poly stripe crosses one band only, and the longer row sets the cell
       width.
     - Now: ``signoff`` drc and lvs on a21oi_1 (five n gates and six p
       gates in six slots) and conb_1 (one n-only and one p-only slot).
       Pending: nor2_1 with the rest of the core.
   * - 23
     - Stack-depth sizing at w_n = 0.55 um makes the stacked cells larger
       than the anchors (nand2_1 and nor2_1 about 8 sites against 5, a21oi_1
       11 to 12 against 7). Dividing by the deepest stack instead puts
       a21oi_1's B1 nfet and nor2_1's nfets at 0.275 um, and no g5v0d10v5
       model bin lies under 0.42 um at L 0.5 um.
     - medium
     - The sizing rule stays, so drive 1 keeps the pull of a unit inverter on
       every arc, and area is compared with the anchors at equal drive. The
       nwell edge, which sets the band heights, is chosen once every
       first-release function is drawn, from the total sites at three edges.
     - Now: ``python -m uctox band-split`` over the nine logic cells at
       their recorded ratios, with the unit nfet following the n band
       (2026-12-21): 76 sites with the nwell edge at 1.465 um (unit nfet
       0.50 um), 76 at 1.515 um (0.55 um) and 65 at 1.565 um (0.60 um), where
       a21oi_1 can't be drawn. The edge stays at 1.515 um, the fewest sites
       among the edges that draw every cell. After the stacked cells were
       sized again with paths of equal pull (rows 83 to 86), the same nine
       cells at their new ratios (2026-12-22) took 56 sites at 1.465 um,
       where nand2_1 and a21oi_1 can't be drawn, 73 at 1.515 um and 74 at
       1.565 um. With the unit nfet held at 0.55 um they took 73 at an n
       band of 0.65 um (edge 1.615 um), 71 at 0.75 um (1.715 um) and 76 at
       0.85 um (1.815 um). Pending: ``library:study:band_split``, the edge
       at 1.715 um, which the plan keeps and which is not drawn yet.
   * - 24
     - Tying extra fingers on li1 crosses the output bar from inv_2 up. The A
       pad (x 0.635 to 0.805 um) can't reach the mirrored copy's gate at
       x 1.25 um without crossing Y's bar (x 1.025 to 1.285 um), and the left
       side leaves 0.22 um where a wire with its spacings needs 0.51 um.
     - medium
     - Fingers of one input stand side by side where the diffusion allows and
       are tied in the gap between the bands, by a poly bar contacted once on
       the pin column where no other input's poly stands between them,
       otherwise by an li1 hop, and by met1 only where li1 would cross the
       output bar.
     - Now: ``signoff`` drc and lvs on inv_4, whose four A stripes are tied
       by one poly bar, and ``tests/test_model.py``, which compares the pin
       columns of inv_1 and inv_4 and fails a pin one grid step off.
   * - 25
     - With the pull-up drawn as (A1 || A2) at the output and B1 at the rail,
       ``make size`` left a21oi_1 at 29% worst-arc skew (ratio 2.564, A2 arc
       +29%, B1 arc -29%). The pull-up inner nodes, two contacted pfet
       columns each with a met1 strap, hang on Y through the A pfets whenever
       B1 switches, so the B1 fall was 0.38 ns to 0.42 ns against 0.24 ns to
       0.27 ns for the A falls.
     - high
     - The function table lists a21oi's pull-up from the output as B1, then
       A1 || A2, so B1's own pfet cuts the inner node off Y while B1 is high.
       The next ``make size`` settled at ratio 2.636 with -8.08%.
     - Now: ``views/sizing.yaml`` and the ``skew_3v3`` rows. The sizing rule
       of row 2 is unchanged.
   * - 26
     - buf_2 at the inverter's ratio skews -9.4% (output rise faster), and
       the skew falls only 1% for each 0.1 um of unit pfet, so three sizing
       rounds of 25 steps ended at the edge of their sweep and
       ``make sizing-check`` would have failed.
     - medium
     - The loop runs up to five rounds, and buf_2's spec starts at ratio 4.4.
       One ratio served both stages then, so buf_2's pfets were wide (three
       fingers in its second stage). Row 39 gives the first stage a ratio of
       its own.
     - Now: ``make sizing-check`` on buf_2 in CI.
   * - 27
     - The router left two met1 spacing faults in the control block, one at
       each a21oi_1's B1 pin, after 64 iterations. B1's access track lay
       between two of the cell's own met1 straps, 0.51 um apart, so the
       router's met2 via (met1 pad 0.26 um tall) could not land on the pin,
       and its met1 jog out of the channel passed 0.085 um from a strap end.
     - high
     - Each pin's access square must hold room for the router's met2 via
       pad (via.1a_a with via.4a and via.5a), not only the mcon pad, at
       m1.2 from the cell's met1. The engine keeps searching wirings until
       every pin has it. a21oi_1 now has five straps, none beside a pin
       track, and the other cells are unchanged.
     - Now: the routed check of ``signoff`` on the control block, which the
       router closes with no violation.
   * - 28
     - The flow's supply pins of every logic instance were left open, so
       the routed check's LVS found 24 nets in the layout against 52 in
       the schematic. ``set_dont_touch`` before floorplan also stops
       ``global_connect`` from joining a dont_touch instance.
     - high
     - ``block/dont_touch.tcl`` runs the platform's global connections
       before it marks the instances.
     - Now: the routed check (50 devices match).
   * - 29
     - ``extract_parasitics -lef_rc`` can't extract with the technology
       LEF's RC values. Alone it stops with RCX-0468 and openroad exits 139,
       and with a model file it ignores the LEF (a 100 um met2 wire gave the
       same 123.9 ohm and 17.5 fF with the LEF values scaled ten times).
     - high
     - ``block/sta.tcl`` extracts with the kit's OpenRCX rules, nominal at
       the typical corners and maximum at the slow ones. The LEF and
       ``setRC.tcl`` values serve the flow's estimates only.
     - Now: ``make block`` and ``reports/block_timing.md``.
   * - 30
     - With the kit's KLayout technology as the flow's and no layer map, the
       GDS merge wrote a met2 route to GDS layer 2/0 and the outline to
       1/0, because ORFS only looks for a map file in its own platform
       folders.
     - high
     - ``GDS_LAYER_MAP`` names the kit's layer map, copied into
       ``build/platform/`` at run time with the technology.
     - Now: the routed check's drc and lvs on the merged GDS.
   * - 31
     - A rule that every instance needs a Liberty cell fails every block,
       because taps and fill have no Liberty (11 taps and 22 fillers in a
       scratch block).
     - medium
     - ``block/sta.tcl`` asks a Liberty cell only of masters that are not
       WELLTAP, SPACER or ENDCAP.
     - Now: ``make block`` (no instance without Liberty at any corner).
   * - 32
     - ``detailed_placement -disallow_one_site_gaps`` is ignored by this
       OpenROAD (DPL-0003). With a one-site master read it left 97 one-site
       gaps, and filler_placement stopped with DPL-0002. Without one no gap
       was one site wide at 72% to 84% use.
     - low
     - The platform does not set the option. fill_3 joins fill_2, fill_4 and
       fill_8, which fill every gap of 2 to 40 sites. Row 36 adds fill_1 and
       replaces the refusal of one-site masters by a check of the final rows.
     - Now: ``tests/test_block.py`` and ``tests/test_platform.py`` (the fill
       list).
   * - 33
     - nand2_1, started at the inverter's ratio 2.76, moved 250 nm a round for
       four rounds and stopped at 2370 nm with the best at 2390 nm, two grid
       steps away, so ``make sizing-check`` failed. Its series nfets, at twice
       the unit width, fall faster than the lone pfet rises, and the ratio
       settles near 4.3. The two arcs of nand2_1 and nor2_1 differ by the
       position of their input in the stack, so their worst-arc skew stays
       near 9% at any ratio.
     - medium
     - The specs of the new cells start at the ratio of their first sizing,
       as buf_2's does (row 26). nand2_1 starts at 4.327 (2380 nm), where
       its two arcs cross: drawn at 2370 nm or 2390 nm, each sweep chose the
       other width, and drawn at 2380 nm the sweep kept it. The skew of
       nand2_1 and nor2_1 is reported as it is, within the 10% goal.
     - Now: ``make sizing-check`` on every logic cell in CI.
   * - 34
     - A limit of two blocked met1 tracks fails a21oi_1, which blocked four
       (A1 tie at 0.555 um, Y at 2.035, A2 tie at 2.405, n2/n3 at 2.775), and
       any other gate order broke the diffusion and added sites.
     - high
     - At least five of the nine inner tracks stay free in every cell, and
       among the wired gate orders of least width the engine keeps the one
       that blocks the fewest (it compares up to six). ``views/paths.md``
       records the count. a21oi_1 now blocks three.
     - Now: ``tests/test_pin_access.py`` on every built LEF, with cases of
       four and five blocked tracks, and ``views/paths.md``.
   * - 35
     - Adding only the cells that synthesis did not pick to the real block
       loses cells that it did pick, because ORFS removes and resizes them
       after floorplan (row 10 again).
     - high
     - One dont_touch instance of every row cell, whatever synthesis picks.
     - Pending: ``library:block:uctox_hv_ctl_synth``.
   * - 36
     - fill_1 would break the platform: the block step refused any one-site
       master, fill_1 was not in the fill list, and removing the refusal alone
       brings back row 32's one-site gaps.
     - high
     - fill_1 joins the fill list, and ``make block`` fails when the final
       DEF leaves any site of a row uncovered. Row 32's case run again with
       fill_1 in the list (``make block`` of 2026-12-21): detailed placement
       left four one-site gaps, filler placement closed them with four fill_1
       beside 50 fill_8, 5 fill_4, 3 fill_3 and 9 fill_2, with no DPL-0002,
       and the check found no uncovered site.
     - Now: ``tests/test_block.py`` (a one-site gap, gaps at both row ends,
       overlaps, rows in both orientations) and ``make block``.
   * - 37
     - Holding area to "faster by more than the extra input capacitance"
       fails nand2_1, nor2_1 and a21oi_1, which the stack-depth rule keeps at
       1.6 to 1.7 times the kit's thick-oxide area, and hvl is not installed
       with the kit, so a CI check against it can't run.
     - high
     - A reported comparison at each review and in the datasheets, never a
       gate. buf's first stage may go down to the 0.42 um nfet.
     - Now: the README's buffer figures.
   * - 38
     - Bisection to 1 ps over nine constraint values of dfrtp_1 costs about
       200 runs a corner, half or all of a 20 core-second budget.
     - high
     - The flip-flops get their own budget line, bisection stops at the
       larger of 1 ps and 1%, and constraint tables are 3 by 3.
     - Pending: ``library:cell:uctox_hv__dfxtp_1`` and
       ``library:cell:uctox_hv__dfrtp_1``.
   * - 39
     - buf_2's first stage at half its drive and one shared ratio of 4.4
       gave it 6.0 fF of input capacitance and 12 sites, and its p row broke
       the diffusion between the stages.
     - high
     - The first stage is a quarter of the output stage, never under 0.42 um,
       at the ratio recorded for the inverter of the cell's supply, and
       ``make size`` scales only the output stage's pfets. Neighbours of
       unequal width share a rail column drawn with a step: the narrow
       diffusion runs on under the wide gate, the wide one stops at poly.4
       (0.075 um) from the narrow gate and keeps poly.7 (0.25 um) to its own,
       so the column is 0.325 um wide instead of 0.28 um, with its contacts
       in the narrow band. buf_2 is 7 sites at 3.6 fF and buf_4 10 sites at
       4.3 fF.
     - Now: ``signoff`` drc and lvs on buf_2 and buf_4,
       ``tests/test_contact_fill.py`` (the stepped column) and
       ``tests/test_sizing.py`` (the first stage left out of the sweep).
   * - 40
     - buf_5's first stage, 0.69 um, was split into two 0.345 um fingers,
       under the narrowest binned width.
     - medium
     - No finger is drawn under 0.42 um.
     - Now: ``tests/test_model.py``.
   * - 41
     - The decap's n gate under its p gate needs two gate contacts in one
       slot, and the 0.76 um gap between the bands holds only one above the
       other. With one HI and one LO net across every slot, the wires of a
       decap of two or more slots had to cross.
     - high
     - The poly is cut between the bands and each gate is contacted at one
       end of its 1.0 um stripe, the n gate on the side where its net's
       diffusion lies. The p band of such a slot starts at 1.88 um, above
       the n gate's end cap and the p contact. The decap is a chain of tie
       pairs whose HI and LO nets each belong to one column, so every gate
       is wired beside its own slot.
     - Now: ``signoff`` drc and lvs on decap_4, decap_8 and decap_12, and
       the ``decap`` bench.
   * - 42
     - decap_4 could not hold a 1.0 um gate in 4 sites: with licon.5c's
       0.06 um at both diffusion ends it needs 1.94 um.
     - medium
     - licon.5c asks 0.06 um on one pair of opposite sides, so an end column
       may keep 0.04 um at its end where it keeps 0.06 um above and below.
       The engine takes that form where it saves a site, and the contact-fill
       check accepts either.
     - Now: ``signoff`` drc on the decaps and ``tests/test_contact_fill.py``.
   * - 43
     - Every signal pin must offer two access points, and a pin drawn over
       one track (the A pins of inv_1, buf_2, nand2_1 and nor2_1, a21oi_1's
       B1) offered one. Choosing pins only after every net was wired failed
       late and cost a21oi_1 12,233 partial wirings for its first gate order.
     - high
     - A pin whose li1 reaches only one track gets an li1 bar over two
       neighbouring tracks of its column. Ports are wired first and each
       pin is chosen as soon as its net is wired, so later nets route round
       it and its via room (1,216 partial wirings for the same order).
     - Now: ``tests/test_pin_access.py`` on every built LEF, with cases one
       access point and one track past each limit, and ``tests/test_wiring.py``.
   * - 44
     - A higher drive kept the pin columns of the lowest drive among the
       specs, whose gate order it might not share: nand2_2 began with A where
       nand2_1 began with B, and buf_1 put its first stage on the right, so
       no pin could reach its column.
     - high
     - Every drive keeps the pin columns of drive 1 at the same ratio, which
       the engine draws itself, and its gate-order search first asks for
       orders that begin with drive 1's, then any other. Among equal orders
       the earlier stages stand to the left.
     - Now: ``tests/test_drive_grid.py`` and ``tests/test_model.py``.
   * - 45
     - A spec could run for 53 CPU-minutes in the gds step, because the
       gate-order search had no bound and each of 200 gate orders had 20,000
       partial wirings, each of which enumerated every candidate.
     - high
     - The gate-order search stops at 100,000 steps, and the wiring counts
       each candidate wiring it tries: 10,000 for one gate order and 20,000
       for the cell. A cell that can't be drawn fails with one line that
       names its spec file. 29 of the grid's 80 cells (every logic function
       at drives 1 to 8 and ratios 2.0 and 5.0) fail that way, none of them
       a cell of the library.
     - Now: ``tests/test_drive_grid.py``, with the 29 as the listed miss
       ``library:test:drive_grid``.
   * - 46
     - Two pieces of one net closer than li.3 were refused even where a third
       piece fills the gap between them, so every decap wiring failed,
       though the union is one polygon without a notch.
     - medium
     - A gap between pieces of one net is a notch only where no other piece
       of the net covers it.
     - Now: ``tests/test_wiring.py`` and ``signoff`` drc.
   * - 47
     - The decap bench held each decap to 80% of its gate-oxide capacitance,
       which says nothing of its worth a site.
     - low
     - Each decap is named by its width in sites, and the bench prints
       capacitance a site, held to the larger of 1.5 fF and 80% of the
       gate-oxide capacitance over the sites (decap_4 1.5, decap_8 1.91 and
       decap_12 1.92 fF).
     - Now: the ``decap`` bench at every corner.
   * - 48
     - With the drive grid in the tests, ``.ci/run`` on a clean clone of
       91afc55 took 4072 s under ``taskset -c 0,1``, past the 60 minutes that
       CI may take, with 2617 s of characterisation. The leakage copies rode
       along in every table transient.
     - high
     - Each worker solves the leakage point in a deck of its own and runs the
       transients without the leakage copies, as the plan's Characterisation
       section says. Every table point of inv_1, nand2_1 and a21oi_1 at
       tt_025C_3v30 agreed with the combined deck within 5e-7 of its value,
       and leakage within 0.8%.
     - Now: ``tests/test_char.py`` (no leakage copy in the transient deck),
       ``signoff`` arcs, and the CI stage times in the README.
   * - 49
     - The generator was one flat package of 26 modules, in which model,
       layout, lef, sizing, liberty, datasheet and the command line imported
       each other in a circle, held apart only by five imports inside
       functions. The sizing loop drew its cells through the command line.
     - medium
     - One package for each flow stage (``cell``, ``draw``, ``timing``,
       ``views``, ``block``), each importing only the stages before it. The
       diffusion bands and long gates that the cell model sizes by, and the
       sizing record reader, moved into ``cell``, and the per-cell draw
       steps into ``draw/steps.py``. Every view was rebuilt byte-equal but
       for its first line (row 59).
     - Now: ``tests/test_house.py``.
   * - 50
     - A new spec could not be extracted, because ``signoff extract`` reads
       the cell list of the signoff configuration, which was edited by hand
       and named in no document.
     - high
     - ``signoff/uctox_hv.cells.toml`` holds the cell list, the entries of
       the cells without logic and the skew stretch rows. It is generated
       from ``specs/`` by ``make signoff-cells`` (which ``make size`` runs
       first), included by ``signoff/uctox_hv.toml`` and held to the built
       copy by ``[[rebuilt]]``. Every extraction first compares the two and
       stops with one line that names the file and the command.
     - Now: ``tests/test_user_path.py`` (a new spec in the list) and the
       rebuilt check.
   * - 51
     - ``python -m uctox size CELL`` wrote a record of that cell alone and
       dropped the nine others.
     - high
     - ``make size CELLS="..."`` reads the record, replaces the cells it
       sizes, keeps the others, and drops the record of a cell whose spec is
       gone, which ``make sizing-check`` would otherwise refuse.
     - Now: ``tests/test_user_path.py``.
   * - 52
     - Review of the plan: sizing inv_1 alone left buf_2 and buf_4 solved
       against inv_1's old ratio, which their first stage reads, and the
       record was written only at the end.
     - high
     - A cell whose drawing reads another's ratio (``reference_cells``) is
       sized after it, and sizing inv_1 sizes those buffers again. Each cell
       is recorded as soon as it is solved.
     - Now: ``tests/test_user_path.py`` (buf_2 swept against inv_1's new
       ratio).
   * - 53
     - A refused spec broke views/paths.md for every cell, and ``make size``
       over all cells sized the earlier ones and then wrote no record. The
       review of the plan showed that the skew bench, the hd context of the
       datasheets and the new cell list would fail the same way.
     - high
     - The library-level steps (paths, skew bench, hd context, cell list)
       pass over a refused spec with one line that names the spec file, the
       key and the reason, and no other cell's own step reads that spec.
       ``make size`` stops only that cell and fails at the end.
     - Now: ``tests/test_user_path.py`` (the skew bench and ``make size``
       with a refused spec).
   * - 54
     - A failed sizing round left the CDL at the swept width and the GDS,
       .mag and LEF at the old one. A settled cycle could also leave build/
       at the last width drawn rather than the one recorded.
     - medium
     - After each cell, failed or not, its CDL, GDS, .mag, LEF and extracted
       netlist are written again at the ratio that the record holds.
     - Now: ``tests/test_user_path.py``.
   * - 55
     - buf_4's refusal quoted buf_2's message. The engine of rows 39 to 48
       no longer gave that message. With no wiring try allowed, buf_2 and
       then buf_4 in one process each name only themselves.
     - low
     - The sizing loop's lines name their cell once (``sizing.named``).
     - Now: ``tests/test_user_path.py``.
   * - 56
     - Halving every finger width printed in views/paths.md passed every
       test and drawn check, because nothing held the view to the CDL.
     - medium
     - The fingers that the view reports for a21oi_1 and buf_2 are compared
       with the CDL's devices by kind, gate and width.
     - Now: ``tests/test_user_path.py``.
   * - 57
     - Characterisation took 42.6 core-seconds a cell and corner on the run
       of f797ce9, over the 20 of the budget. Every deck loaded the kit's
       whole model section, whose legacy discrete models took 5.9 of the
       6 s of each load, and ngspice loads it again at every ``reset``.
     - high
     - Decks include only the section's continuous models, and the Liberty
       area is read from the drawn GDS rather than drawn again (10.6 s for
       a21oi_1 at every corner). Every delay, transition, energy, pin
       capacitance and leakage of inv_1, nand2_1 and a21oi_1 at the four
       corners came out equal to the whole section's (``python -m uctox
       char-agree``). Run side by side on one machine, the characterise
       stage took 1151 s before and 813 s after on two cores each, 57.6 and
       40.7 core-seconds a cell and corner. What is left is the transients
       themselves, about 4 us a device and Newton iteration, and a21oi_1's
       five copies take 130 s a corner on one core. Letting the internal
       step grow to 10 print steps took a21oi_1 from 134 s to 30 s but moved
       its delays by up to 1.6%, and halving the settling part of the hold
       moved nor2_1's second edge by 0.3% at ss_100C_3v00, so neither was
       taken. The budget stays open in ``signoff/pending``.
     - Now: ``tests/test_user_path.py`` (the agreement's bounds and the
       drawn width), and the CI stage times in the README.
   * - 58
     - Review of the plan: the unit tests that name a hand-written file to
       edit run after the routed block, so a new row cell failed first in
       ORFS, after a full run.
     - medium
     - ``make`` checks the decap and fill benches and their rows
       (``python -m uctox bench-cells``), and ``make block`` checks the block
       netlist before the flow starts (``python -m uctox block-cells``), both
       in both directions.
     - Now: ``tests/test_user_path.py``.
   * - 59
     - Review of the plan: the first line of every view names its generator
       by module, and the split moved every module.
     - low
     - The first lines name the new modules (``uctox.draw.cdl`` and so on),
       and every view is otherwise byte-equal to the build before the split.
     - Now: the rebuilt check.
   * - 60
     - With the cell list in name order, ``signoff``'s abutment check laid
       decap_12, fill_1 and a mirrored buf_4 side by side and Magic found
       hvntm.2 broken. Magic makes HVNTM from the n diffusion grown by
       0.185 um and closes gaps of up to 0.69 um, so n diffusions of two
       cells that lie 1.06 um or 1.065 um apart leave an HVNTM gap just under
       0.7 um. decap_12 ended its diffusion 0.205 um from its right edge and
       buf_4 0.38 um, which across fill_1's 0.48 um made 1.065 um.
     - high
     - A cell without pins is centred in its sites, which puts decap_12's
       diffusion 0.195 um from either edge. Of every pair of n diffusion
       margins in the library, with up to two sites of fill between, no other
       sum falls in the window. Nothing of ours holds a future cell out of it.
     - Now: ``signoff``'s abutment check, run once over every junction with
       ``--release``.
   * - 61
     - The generated cell list took the stretch rows out of
       ``signoff/uctox_hv.toml`` in b81bc3d, and ``skew_yield_3v3`` went with
       them. No run failed, because ``reversed_ratio`` is caught by
       ``rise_yield_3v3``, and a row that is missing judges nothing.
     - medium
     - The row is back, and each skew bench of ``skew.NAMES`` must have both
       yield rows at its own typical corner.
     - Now: ``tests/test_user_path.py``.
   * - 62
     - At 5 V the arcs of one stack differ by their input's place in it by
       about 25 points (nand2_1_5v: A -12.5%, B +12.5% at its best ratio),
       against about 17 at 3.3 V, and a ratio moves every arc together.
       ``make size`` settled nand2_1_5v at -12.92%, nor2_1_5v at -11.31% and
       a21oi_1_5v at 13.59%, so ``skew_yield_5v`` and ``rise_yield_5v`` came
       out at 66.7% against 80 in the first ``signoff run`` of the 5 V cells,
       and the ``twin_ratio_5v`` fault could catch nothing.
     - high
     - A study on the extracted netlists scaled the fingers of each stack
       position and solved the ratio again. At tt_025C_5v00 nand2_1_5v came
       to 6.4% with its rail-side nfet at 0.8 of its width, nor2_1_5v to
       5.7% with its output-side pfet at 1.3, and a21oi_1_5v to 6.5% with the
       rail-side nfet of its A1/A2 stack at 0.8. The same tapers at
       tt_025C_3v30 took nand2_1 from 8.7% to 5.0%, nor2_1 from 8.5% to 6.3%
       and a21oi_1 from 8.2% to 5.1%. The function table now gives a device
       a width factor (nand2's B nfet 0.8, nor2's A pfet 1.3, a21oi's A2 nfet
       0.8), the same at both supplies and every drive. Sized again on their
       own layouts, nand2_1 is at -5.22%, nor2_1 at 6.36%, a21oi_1 at 5.21%,
       nand2_1_5v at 6.88%, nor2_1_5v at 8.73% and a21oi_1_5v at -6.64%.
       At tt_025C_3v30 the tapered 3.3 V cells keep their sites, their input
       capacitance moves by -12% to +8% (nand2_1's B 7.78 to 6.97 fF, nor2_1's
       A 5.87 to 6.34 fF) and their slowest middle-point delay grows by 2% to
       4% (nand2_1 251 to 262 ps).
     - Now: ``skew_yield_5v`` and ``rise_yield_5v``, and
       ``tests/test_model.py`` (tapered widths and whole stacks at drives 1
       to 8).
   * - 63
     - Review of the taper plan: the placement search let neighbours of
       unequal width share only a rail column, so the tapered stacks' inner
       nodes were cut and wired in li1. nand2_1, nor2_1 and their twins drew
       in 10 sites instead of 8, and a21oi with its A2 nfet at 0.8, 0.85 or
       0.9 could not be wired within the engine's tries.
     - high
     - Neighbours of unequal width may share any column, drawn with the
       diffusion step and spacing that a stepped rail column already had.
       The six stacked cells draw in 8, 8 and 12 sites, and pass Magic's DRC
       and netgen's LVS.
     - Now: ``tests/test_wiring.py`` (nand2_1 shares its inner nodes across
       the step in 8 sites), and ``signoff``'s drc and lvs checks.
   * - 64
     - Review of the taper plan: the study's netlists are not the cells that
       the engine draws. nor2_1_5v's one 1.82 um A finger at 1.3 and the
       solved ratio would be 2.08 um, wider than the 1.91 um p band, so the
       model draws two whole stacks instead, in 8 sites where the untapered
       cell took 5. The study's figures are starting points for ``make size``.
       ``rise_yield`` also asks for at most 9.52% of positive skew
       (tplh at most 1.1 tphl), not 10%.
     - medium
     - Every figure of record comes from ``make size`` and the benches on the
       drawn cells. nor2_1_5v, the closest, is at 8.73%.
     - Now: ``sizing-check`` and the skew benches.
   * - 65
     - With the cells aimed at 5 V the clean-clone CI of eef1c10 took 3796 s,
       over the hour. The characterise stage grew from 639 s to 1496 s (76
       cells and corners instead of 40), ``make check`` swept the sizing a
       second time, and the clipped_hv_marker fault drew all 28 cells again
       for a patch that reaches inv_4 alone, 11 minutes of its faults check.
     - high
     - ``make sizing-check`` is a file target, the fault builds draw only the
       views of the cells that their patch reaches (``make drawn-inv``,
       ``drawn-a21oi``, ``drawn-5v``), and the tests run on two pytest
       workers. The run of a326c34 took 3149 s, still over the 45 minutes
       planned, with 1563 s of characterisation. Scaling the settling part
       of the hold to each corner's transitions moved nor2_1 and a21oi_1 by
       up to 0.13% at tt_025C_3v30, past the 0.1% agreement, and stopped
       ngspice at tt_025C_5v00, so it was not taken.
     - Met in row 76.
   * - 66
     - ``char-agree`` compared only delays and transitions, so a change of the
       step could move an energy, a pin capacitance or a leakage unseen.
     - high
     - It compares every figure of two runs: a delay or transition within
       0.1% or 0.1 ps, an energy within 0.1% or 0.1 fJ (an energy near zero is
       a difference of supply integrals, so it needs a floor in its own unit),
       a pin capacitance within 0.1% or 0.01 fF and a leakage within 0.1% or
       1e-6 nW. A tie cell is compared by its leakage alone.
     - Now: ``tests/test_agreement.py``, one step inside and past each bound
       in both orders, and missing or garbled runs.
   * - 67
     - With both edges in one transient, a stacked cell's second edge never
       settles. a21oi_1's A1 to Y rise at ss_100C_3v00 (0.2 ns, 0.5 fF) moved
       by 0.9% for each doubling of the hold, up to 4.1% at 64 times, because
       its pull-up node creeps below a threshold in the subthreshold region,
       and nor2_1's B to Y rise by 0.6%. The deck of before was 0.89% off a
       reference with twice its hold there, and no hold could meet a bar of
       0.1%.
     - high
     - Each edge is a copy of its own that starts from its operating point,
       the slowest history the input can have. The same a21oi_1 rise is
       171.5 ps where the deck of before gave 159.6 ps, and the
       Liberty of every stacked cell moved with it.
     - Now: ``tests/test_char.py`` (one edge a copy, each at its own
       level) and the study in ``reports/char_study.md``.
   * - 68
     - The largest internal step bounded by the expected output edge alone
       (the first trial of the plan) stepped over the cell's answer to a
       quick ramp at a large load. nand2_1's A to Y rise at 0.1 ns and
       0.16 pF came out 0.05% quick, and in the whole deck up to 0.18%.
     - high
     - The ramp is cut into 20 straight pieces, whose corners are
       breakpoints at which ngspice restarts with a tenth of a step. With 10
       pieces the same point was 0.004% off, with 20 pieces 0.001%.
     - Now: ``tests/test_char.py`` (the pieces lie on the ramp) and the
       study.
   * - 69
     - The table rule's hold and expected edge. The hold follows the arc's
       pull (the drive over the depth of its deepest path) and the corner
       (inv_1's transition per fF there), for as many time constants as take
       the load's C V^2 to 0.05 fJ. The expected edge follows the drive
       alone, because with the deepest path's pull nand2_1's rise
       transitions, through one pfet as quick as inv_1's, moved by up to
       0.22% at ff_n40C_5v50. Without the buffer's first stage in the hold,
       buf_4's output had not reached 80% at the end of some windows.
     - high
     - The rule of ``stimulus.table_timing``, with 4 fF of inv_1 input for
       each stage before the output stage at its share of the drive, and the
       largest step at 60 points of the expected edge (with 40 points and
       10 pieces inv_1's fall energy at ff_n40C_5v50, 1.5 ns and 0.5 pF, was
       0.18% off).
     - Now: ``tests/test_char.py`` (the hold grows with load, depth and the
       slow corner, a missing corner fails) and the study.
   * - 70
     - Energies from a measure's integral of each supply current over the
       printed points strayed by up to 0.44% (nand2_1's B to Y rise at
       ss_100C_3v00, 1.5 ns and 0.5 pF) in the deck of before, where the
       internal energy is the small difference of the supply's energy and the
       load's C V^2.
     - high
     - A current-controlled source charges a 1 pF capacitor with each
       supply's current, so ngspice integrates it as it integrates the load.
       A first cut of it lost the steady current into its 1 TOhm resistor
       (a 3.3 uA source gave -7e-21 C for -16.5 fC by hand), which each
       window now adds back.
     - Now: ``tests/test_char.py``, charges of known area and a steady
       current against a hand calculation.
   * - 71
     - The energy and the pin capacitance of a stacked cell grow with the log
       of the window, because the inner node's creep draws charge long after
       the edge. Against the reference with twice the hold, nand2_1's B to
       Y rise energy at 0.05 ns and 0.5 fF was 0.44 fJ low at tt_025C_3v30,
       and a21oi_1's A2 to Y fall energy 1.34 fJ low at ff_n40C_5v50
       (``make char-study`` at ffa6ed2). No step can meet a reference with
       twice the hold there, and the deck of before failed it the same way.
     - medium
     - None in the deck. The bar stays, and the misses are listed.
     - Pending: ``library:study:stack_creep``.
   * - 72
     - A stop time half a step past a single edge stopped an inv_1 reference
       deck with "timestep too small" at the stop (a whole number of steps
       had stopped a nand2 deck before).
     - low
     - The stop lies 1.618 largest steps past the hold.
     - Now: every worker of the build.
   * - 73
     - Other savings tried. A largest step of a fiftieth of the window with
       a tight charge tolerance (``chgtol`` 1e-17 or 1e-18, ``trtol`` 1)
       left transitions off by 1.3% to 3.1%. No cell of the library has side
       states equal by symmetry (a21oi_1's B1 states differ by which of the
       tapered, ordered A nfets conducts), so no copy can be shared.
     - low
     - Not taken.
     - The study's trial runs, in this row.
   * - 74
     - A draw of one-token mutants over ``timing/`` found ``terms[1:]`` changed
       to ``terms[2:]`` in the skew measures, which drops the middle one of
       three side states. ``tests/test_skew.py`` put the slowest state first
       or last only and passed.
     - medium
     - The test puts the slowest state of each edge in each of the three
       places, the slowest rise and fall in different places.
     - Now: ``tests/test_skew.py``, which fails on that mutant.
   * - 75
     - The fast corners ff_n40C_3v60 and ff_n40C_5v50 entered the locked
       limits, where hold is timed with minimum RC.
     - high
     - Every timed cell is characterised at the six corners with every
       view. ``block/sta.tcl`` extracts minimum RC for the fast corners,
       maximum for the slow and nominal for the typical, and a corner of
       another process stops the timing.
     - Now: ``signoff``'s liberty and arcs checks at six corners,
       ``tests/test_block.py`` and ``reports/block_timing.md``.
   * - 76
     - The characterisation budget of 15 core-seconds a cell and corner
       (Uctox architecture, Budgets), over which the clean-clone run of
       91c61f4 took 31.7 and that of a326c34 41.
     - high
     - The table rule of rows 67 to 69. The clean-clone ``.ci/run`` of
       ffa6ed2 under ``taskset -c 0,1`` with an empty HOME characterised the
       114 timed cells and corners in 624 s on two cores, 10.9 core-seconds
       each, and took 1300 s in all. The flip-flops need about 6 before they
       land, or a committed Liberty reused (Uctox architecture, Budgets),
       which this row does not reach.
     - Now: the characterise stage's time, which ``.ci/run`` prints.
   * - 77
     - A router reaches a pin where a grid line (x = 0.24 + 0.48 k) crosses
       a met1 track. Counted on those crossings, the committed LEFs of
       9e2557b gave one point to Y of inv_1, inv_2, inv_4 and inv_8 (one per
       line), X of buf_2 and buf_4, HI of conb_1, B of nand2_1 and nor2_1
       and A1 and Y of a21oi_1, while the pin access check credited any mcon
       position on the 5 nm grid with seven or eight.
     - high
     - The check counts only the crossings, and a pin needs two on one grid
       line. The engine's pins are held to the same count; a bar on the pin's
       column grows sideways to meet the net's own li1 where it would
       otherwise leave a notch, and room for the via pad is kept on both of
       its tracks. Every pin of the build of 2026-12-22 offers two or more,
       the cells' sites are unchanged, and inv_4, inv_8 and buf_4 block one
       or two tracks more (README, Repairs from the second review).
     - Now: ``tests/test_pin_access.py`` (a pin 5 nm off its grid line,
       points on two lines that don't add up, one point and one track past
       each limit) and ``tests/test_wiring.py`` (the grown bar).
   * - 78
     - Wide gates were fed from one end. inv_8's farthest finger lay 11.72
       squares of poly from its only licon (worked by hand on the build of
       9e2557b, 10 of its 16 fingers over four), inv_8_5v's 12.00, inv_4's
       5.54 and buf_4's output stage 4.58. The C-only extraction that
       ``signoff`` simulates can't see it.
     - high
     - A poly-tied group takes a contact for every two stripes, and a
       check on the drawn poly (``draw/gate_contacts.py``) holds every cell
       to four squares as it is drawn. inv_8 is at 2.37 squares with four
       contacts tied by a met1 strap, because an li1 tie would cross the
       output's columns.
     - Now: ``tests/test_gate_contacts.py`` (just inside and past the limit,
       the worst of two fingers in either order, garbled shapes, inv_8 by
       hand, every inverter drive) and the check in every ``make``.
   * - 79
     - What the gate contacts buy. ``make resistance-study`` extracts inv_8
       and inv_4 again with Magic's ``extresist`` and times A to Y at the
       middle point of tt_025C_3v30. With one contact the input's resistance
       added 9.2 ps (5.9%) to inv_8 and 3.5 ps (1.9%) to inv_4, and
       resistance on every net 17.0 ps (10.9%) and 9.6 ps (5.2%). Magic also
       adds each coupling capacitor of a resistive net to the substrate and
       still writes the coupling one (8.7 fF too much on inv_8), so the
       study takes its capacitors from a C-only run.
     - medium
     - With a contact for every two fingers the input adds 2.5 ps (1.6%) to
       inv_8 and 1.9 ps (1.0%) to inv_4, and every net 9.0 ps (5.7%) and
       8.1 ps (4.3%). The C-only delays grew by 0.9% and 0.3% from the
       straps and contacts. ``signoff extract`` stays C-only, so the
       Liberty still leaves out the rest, mostly the output's own resistance.
     - Now: ``reports/resistance_uctox_hv__inv_8.md`` and ``_inv_4.md``
       (build of 2026-12-22), ``tests/test_resistance.py``.
   * - 80
     - The new pins and contacts cost the engine's search. The drive grid
       fell from 47 of 80 cells drawn to 33, because a group of contacts
       multiplied the pad choices (64 combinations were tried in full) and a
       later net's met1 strap could take a pin's second track.
     - medium
     - Pad choices are enumerated in full up to 8 combinations and taken
       index by index beyond, and each pin keeps room on every track of its
       bar. The grid draws 46 of 80. nand2_3, buf_6 and nor2_6 at ratio 2.0,
       drawn before, now fail within the counts of tries and are listed,
       and nand2_7 and nor2_5 at 2.0, listed before, are drawn. buf_4 and
       buf_4_5v moved two grid steps from their recorded ratio and were
       sized again.
     - Pending: ``library:test:drive_grid``.
   * - 81
     - Our LEFs carry no ANTENNAGATEAREA or ANTENNADIFFAREA. OpenROAD's
       repair needs them together with the antenna ratios in the technology
       LEF and a diode cell.
     - medium
     - The three come as one step after the real block.
     - Pending: ``library:view:antenna``.
   * - 82
     - With the pins on the grid, the reversed_ratio fault's build stopped at
       inv_8_5v, whose reversed nfets can't be wired within the counts, so
       the fault failed as an unbuilt copy instead of being caught.
     - medium
     - The fault draws again only the inverters aimed at 3.3 V, the cells
       that ``rise_yield_3v3`` counts. Four reversed inverters of the nine
       cells take the yield under its 80, and the faults check catches it.
     - Now: ``signoff``'s faults check.
   * - 83
     - Stacked devices multiplied by the stack's depth cost more than they
       gave. Against the kit's thick-oxide cells, both extracted alike,
       nand2_1 and a21oi_1 took 1.6 and 1.7 times their area at 1.25 and
       1.23 times their delay times input capacitance, every doubled nfet
       split into two fingers in the 0.55 um n band, and 33 of the 80 cells
       of the drive grid could not be drawn.
     - high
     - Each network now gives every path to its rail the pull of its
       deepest path at unit width, and widens where a device would fall
       under 0.42 um (Uctox architecture, Circuits). The schematic probe
       (``make stack-probe``, ``reports/stack_probe.md`` of 2026-12-22, the
       typical corner of each supply, the middle point) put the first
       releases' tapered cells and the new rule side by side. At 3.3 V the
       best worst-arc skew, worst delay, largest input capacitance and
       their product came to 5.9% (ratio 3.9), 255 ps, 5.41 fF and 1380
       ps fF for nand2 against 4.0% (1.6), 382 ps, 2.42 fF and 922; for
       nor2 7.9% (1.7), 331 ps, 4.84 fF and 1601 against 6.1% (3.4), 338
       ps, 5.41 fF and 1827 with its new taper; for a21oi 6.4% (2.3), 314
       ps, 5.83 fF and 1831 against 5.5% (4.6), 316 ps, 5.69 fF and 1798.
       By the ratio alone the new rule reaches 5.9%, 8.7% and 8.0% at
       3.3 V and 10.6%, 11.5% and 15.6% at 5 V, and with the tapers 5.2%,
       6.4% and 10.0% at 5 V.
     - Now: ``tests/test_model.py`` (widths of every network at drives 1
       to 8, the floor just past 0.42 um) and ``tests/test_probe.py``
       (hand-worked capacitance and delay, a deck of known capacitors).
   * - 84
     - The taper factors stay fixed in the function table and are not
       solved with the ratio, as Uctox architecture, Circuits, allows.
     - medium
     - nand2's B nfet and a21oi's A2 nfet stay at 0.8, where the probe put
       the least skew at both supplies (0.7 can't be drawn, because the
       widened stack no longer fits the band). nor2's A pfet went from 1.3
       to 1.5. The probe had preferred 1.15, but on the drawn cells 1.15
       left nor2_1_5v at 10.37% and nor2_2_5v at -12.88%, and 1.3 left
       nor2_2_5v at 10.59%. A scan of the A pfets on the extracted
       netlists gave at most 8.7% at 1.45 and 7.0% at 1.6 over nor2_1,
       nor2_2 and their twins. With one factor a function, every stacked
       cell of both drives and supplies sized within 8.1%, so one factor
       serves them all. The sizing loop takes the taper as one more
       variable when the three-deep stacks come (issue "The next
       functions, sized the kit's way").
     - Now: ``make sizing-check`` and the skew benches.
   * - 85
     - Review of the equal-pull plan: a taper under the floor is lost once a
       stack is split. a21oi_1 with A2 at 0.8 widens to A1 0.84, A2 0.672
       and B1 0.42 um, and since the 0.84 um A1 takes two fingers, A2
       would be two fingers of 0.336 um, which the model silently raised
       to 0.42 um. nand2 with B at 0.7 was drawn with both nfets at 0.84 um.
     - high
     - The floor holds every finger: the network widens until no finger of
       a split stack is under 0.42 um (a21oi_1 then takes A1 1.05, A2 0.84
       and B1 0.525 um), and a taper that no widening can draw (nand2's B
       or a21oi's A2 at 0.7 in the 0.55 um band) is refused with a
       ModelError instead of being raised in silence.
     - Now: ``tests/test_model.py`` (a band just wide enough and just too
       narrow for the widened stack, every finger at drives 1 to 8 at
       ratios 1.2 and 5.0).
   * - 86
     - Review of the equal-pull plan: the plan did not say whether the floor
       comes before or after the drive multiplies. Applied at the drive,
       a21oi_2 has A1 1.10 and B1 0.55 um, where twice a21oi_1 would be
       2.10 and 1.05 um.
     - medium
     - The floor applies to the devices of the cell as drawn, at its own
       drive, because it is a limit of the models' bins, and each drive
       solves its own ratio. a21oi_2 sized to 2.400 and a21oi_2_5v to
       2.055, against a21oi_1's 4.527 and a21oi_1_5v's 3.891, because their
       pull-down carries no floor widening. Their pfets then take two
       fingers, and they draw in 12 sites.
     - Now: ``tests/test_model.py`` and ``views/sizing.yaml``.
   * - 87
     - Review of the equal-pull plan: a21oi at drive 8 was reported to fail
       in placement, which the router clause of the plan does not reach.
     - low
     - With shared inner nodes (row 92) no cell of the drive grid fails in
       placement; every miss of the grid fails in its wiring or its gate
       contacts.
     - Pending: ``library:test:drive_grid``.
   * - 88
     - Review of the equal-pull plan: at the 0.55 um n band a21oi_1 gains no
       area, because its 0.84 um A1 and A2 nfets still take two fingers.
     - medium
     - The band-split study runs also at n bands of 0.65, 0.75 and 0.85 um
       with the unit nfet held at 0.55 um (row 23).
     - Now: ``python -m uctox band-split``.
   * - 89
     - Review of the equal-pull plan: the band-split study moved the unit
       nfet with the band, so at 0.85 um every device grew by 1.55 and the
       totals compared cells of unequal strength.
     - medium
     - The edges one step either side keep the unit nfet following the
       band, as before, and the three new edges hold it at 0.55 um; the
       study prints the unit nfet of each row.
     - Now: ``tests/test_band_split.py``.
   * - 90
     - Review of the equal-pull plan: the sizing record, the loop and the
       check can carry no taper.
     - low
     - The tapers stay fixed in the function table (row 84), so nothing
       new is recorded.
     - Now: ``make sizing-check``.
   * - 91
     - Review of the equal-pull plan: the recorded ratios change meaning.
       nor2_1 at its recorded 1.782 would draw pfets of half the width.
     - medium
     - Every stacked cell was sized again from a start near the probe's
       ratio. nor2_1 went to 3.364 and nor2_1_5v to 2.800.
     - Now: ``make sizing-check``.
   * - 92
     - a21oi_2 at ratio 4.2 (pfets in three fingers) could not be wired by
       the fixed net shapes at any ratio from 3.6 to 5.0, nor with a
       million tries. Each copy of its pull-up stack had an inner node of
       its own, split by a VPWR column, so three nets had to cross the p
       row.
     - high
     - A node that a parallel group touches is shared by the copies of a
       split stack, as in the kit's a21oi_2, while a node between two single
       devices stays one for each copy. Where the net shapes fail, the
       first six gate orders go to a grid router with negotiated congestion
       (doc/layout_paths.md, Drawing engine). a21oi_2 at 4.2 was then wired
       by the router in 17 sites with four blocked tracks. a21oi_1,
       a21oi_2 and their twins, at their recorded ratios, are wired by the
       router.
     - Now: ``tests/test_drive_grid.py`` and ``signoff``'s drc, lvs and
       rebuilt views (the router is deterministic).
   * - 93
     - The drive grid asked for both ends of the range that the sizing loop
       may reach, but the loop had no range: from the template's 2.6 its
       five rounds of 25 steps could reach 0.33 to 4.87.
     - medium
     - The template gives the range, 1.2 to 5.0, and the loop and the check
       never sweep outside it. The grid draws each function at the ratios
       recorded for its lowest drive at both supplies and at 1.2 and 5.0.
     - Now: ``tests/test_sizing.py`` and ``tests/test_drive_grid.py``.
   * - 94
     - Review of the router: it wires a21oi at drive 2 only, with the four
       blocked tracks that the rule allows. a21oi_4 at 3.9 and 4.5 left six
       or seven tracks blocked in every round, and pushing met1 off the
       thinnest track sometimes blocked more.
     - medium
     - None yet. li1 lanes halfway between the tracks were tried and made
       the negotiation settle less often (a21oi_2 failed at every ratio
       from 3.9 to 4.6 that it had drawn before). a21oi from drive 3 at
       a21oi_1's ratios stays a listed miss of the drive grid.
     - Pending: ``library:test:drive_grid``.
   * - 95
     - Review of the router: a cell that can't be drawn costs far more
       before it fails. a21oi_8 at 5.0 took 150 s, 128 s of it in the
       router over six gate orders, and the drive grid on six pytest
       workers took 612 s.
     - high
     - The router shares one budget of 200 rounds among the six gate orders
       of a cell, against 80 for each order before, so a failing cell costs
       at most 200 rounds instead of 480. In a survey of 22 cells that it
       wired, the first order was wired in every one. Taking only two
       orders left a21oi_1 on four blocked tracks, so once an order is
       wired, up to 20 more rounds look for fewer tracks, and the later
       orders run on what the budget leaves. a21oi_1 and its twins now
       block one or two tracks, and were sized again.
     - Now: the check stage's time, which ``.ci/run`` prints.
   * - 96
     - Review of the router: a higher drive kept the pin columns of drive 1
       drawn at its own ratio, and the router moves pins with the ratio.
       a21oi_1 at 4.2 put A1 at x 1.68 um, the library's a21oi_1 at
       4.491 at 1.20 um.
     - medium
     - Drive 1 is drawn at the ratio recorded for the library's drive-1
       cell of the same function and supply, where the record holds one,
       and ``make size`` sizes a higher drive again after its drive 1.
       a21oi_2 then draws in 12 sites instead of 15 and was sized again
       (2.400 from 2.382).
     - Now: ``tests/test_drive_grid.py`` and ``tests/test_model.py`` (the
       pin columns of every drive of the library).
   * - 97
     - Review of the router: a LEF pin is all the li1 of its net, and at a
       higher drive it offers access on grid lines that drive 1's doesn't
       (nor2_2's Y on nine lines against nor2_1's one, nand2_2's A on two
       against one). The same holds for inv_4's Y and buf_4's X since the
       pins moved onto the grid, and the tests held only the labelled strip.
     - medium
     - None yet. The case is written and listed.
     - Pending: ``library:test:lef_pin_columns``.
   * - 98
     - Review of the router: a cell that can't be drawn gave only the fixed
       shapes' reason.
     - low
     - The line gives the router's reason too.
     - Now: ``tests/test_drive_grid.py``.
   * - 99
     - The router's search took its start nodes from a set of node tuples,
       whose order follows Python's string hash, so a cell could be wired
       one way in one process and another way in the next. a21oi_7 at 1.2
       was wired under one PYTHONHASHSEED of six and failed under the
       others, which failed the drive grid of a clean-clone CI, and
       a21oi_2 was drawn one way under seed 1 and another under 0 and 5.
     - high
     - The tree keeps its nodes in the order they joined. a21oi_7 at 1.2 is
       wired under seeds 0 to 5, and a21oi_2 was drawn again and sized
       (2.400, -4.09%).
     - Now: ``tests/test_router.py`` (a21oi_2 under three seeds) and
       ``signoff``'s rebuilt views.
   * - 100
     - The block's netlist stopped at elaboration in Icarus Verilog: decap,
       fill and tap cells had no Verilog model.
     - medium
     - Each has one, its power ports and no logic.
     - Now: ``tests/test_block_netlist.py``.
   * - 101
     - The skew claim named no side states, the block's header misdescribed
       channels 4 and 5, and conb_1's start-up claimed one state.
     - low
     - Narrowed where each is read.
     - Words only, no test.
