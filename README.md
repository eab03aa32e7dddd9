# uctox_hv

uctox_hv is a thick-oxide standard-cell library for SKY130 (sky130A), meant for
the I/O-side logic of a chip at 3.3 V and 5 V. Every cell is drawn with
`sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` at L = 0.5 um
on a 4.07 um row (11 met1 pitches) with a 0.48 um site, `uctox_hv_site`.

Each cell starts from one YAML spec in `specs/` that names its function, its
drive and its target supply, and may give a `ratio` where `make size` starts. The Python package `uctox` in `src/` joins the
spec with the template (`template/uctox_hv.yaml`) and the rule tables
(`rules/`) into one cell model, and writes every view from it: the CDL
schematic, the layout (GDS through gdstk, then a Magic .mag that keeps the
drawn thick-oxide marker and implant bands as mask hints), and the LEF
abstract. The P/N ratio of each logic cell is a design decision that
`make size` solves on the extracted layout and records in `views/sizing.yaml`,
which the cell model reads. Each logic cell is then characterised with our own
ngspice runs on the netlist that `signoff extract` writes, into one Liberty
file per corner, and its Verilog model takes its specify delays from the
Liberty of its typical corner. The decap, fill and tap cells have a Verilog
model, with their power ports and no logic, and no Liberty.
`doc/characterisation.md` describes the tables, the sizing loop and the skew
bench.

Everything is built into `build/`, and `make views` copies the views into
`views/` (and the skew bench into `benches/`), which is committed.
`views/paths.md` says how each cell was drawn, and `doc/design_review.rst`
keeps the design review.

Every cell below is built. Ratios are from `views/sizing.yaml`, and skews from
the skew benches of the clean-clone `.ci/run` of 16fc510 (2026-12-22), at the
typical corner of each supply (tt_025C_3v30 and tt_025C_5v00). The skew goal
is 10% at the cell's own supply. All twelve logic cells aimed at 3.3 V meet
it at tt_025C_3v30, and all twelve aimed at 5 V at tt_025C_5v00, so both skew
yields and both rise yields are 100%. Each skew takes an arc's rise and fall
in their slowest side states, as the Liberty does. a21oi's B1 arc rises
quicker with A1 and A2 both low, and misses 10% in that state in all four
a21oi cells.

| cell | function | supply | P/N ratio | skew at 3.3 V | skew at 5 V | sites |
|---|---|---|---|---|---|---|
| `uctox_hv__inv_1` | Y = !A | 3.3 V | 2.764 | 0.02% | -13.27% | 3 |
| `uctox_hv__inv_2` | Y = !A | 3.3 V | 2.909 | -0.12% | -18.40% | 5 |
| `uctox_hv__inv_4` | Y = !A | 3.3 V | 3.000 | 0.01% | -23.48% | 8 |
| `uctox_hv__inv_8` | Y = !A | 3.3 V | 3.109 | -0.34% | -31.43% | 15 |
| `uctox_hv__buf_2` | X = A, two stages, the first a quarter of the second at inv_1's ratio | 3.3 V | 2.091 | -0.08% | 4.31% | 7 |
| `uctox_hv__buf_4` | X = A, as buf_2 | 3.3 V | 2.273 | -0.15% | 5.23% | 10 |
| `uctox_hv__nand2_1` | Y = !(A & B), the rail-side nfet (B) at 0.8 | 3.3 V | 1.618 | -3.05% | -6.30% | 5 |
| `uctox_hv__nand2_2` | as nand2_1 | 3.3 V | 1.745 | 4.27% | -9.34% | 8 |
| `uctox_hv__nor2_1` | Y = !(A \| B), the output-side pfet (A) at 1.5 | 3.3 V | 3.364 | 5.32% | -24.38% | 8 |
| `uctox_hv__nor2_2` | as nor2_1 | 3.3 V | 3.309 | 6.62% | -25.64% | 12 |
| `uctox_hv__a21oi_1` | Y = !((A1 & A2) \| B1), the rail-side nfet (A2) at 0.8 | 3.3 V | 4.527 | -5.02% | -21.78% | 12 |
| `uctox_hv__a21oi_2` | as a21oi_1 | 3.3 V | 2.400 | -4.10% | -20.56% | 12 |
| `uctox_hv__inv_1_5v` | as inv_1 | 5 V | 2.400 | 8.68% | -0.26% | 3 |
| `uctox_hv__inv_2_5v` | as inv_2 | 5 V | 2.473 | 10.67% | -0.27% | 5 |
| `uctox_hv__inv_4_5v` | as inv_4 | 5 V | 2.455 | 15.22% | -0.03% | 8 |
| `uctox_hv__inv_8_5v` | as inv_8 | 5 V | 2.491 | 18.16% | -0.51% | 15 |
| `uctox_hv__buf_2_5v` | X = A, as buf_2, the first stage at inv_1_5v's ratio | 5 V | 1.855 | -1.75% | -0.16% | 7 |
| `uctox_hv__buf_4_5v` | X = A, as buf_2_5v | 5 V | 2.000 | -3.00% | 0.04% | 10 |
| `uctox_hv__nand2_1_5v` | as nand2_1 | 5 V | 1.582 | 4.39% | -4.59% | 5 |
| `uctox_hv__nand2_2_5v` | as nand2_2 | 5 V | 1.655 | 10.26% | -5.95% | 8 |
| `uctox_hv__nor2_1_5v` | as nor2_1 | 5 V | 2.800 | 17.81% | -6.51% | 8 |
| `uctox_hv__nor2_2_5v` | as nor2_2 | 5 V | 2.782 | 19.28% | -8.02% | 12 |
| `uctox_hv__a21oi_1_5v` | as a21oi_1 | 5 V | 3.891 | 17.05% | 6.61% | 12 |
| `uctox_hv__a21oi_2_5v` | as a21oi_2 | 5 V | 2.055 | 16.31% | 5.87% | 12 |
| `uctox_hv__conb_1` | HI = 1, LO = 0; LO drives logic inputs only (doc/characterisation.md, Tie cell) | | 2.6 (not sized) | none | none | 5 |
| `uctox_hv__decap_4`, `_8`, `_12` | tie pairs with long gates and no port, named by their width in sites (CORE SPACER) | | not sized | none | none | 4, 8, 12 |
| `uctox_hv__fill_1`, `_2`, `_3`, `_4`, `_8` | rails, well, marker and implant bands only (CORE SPACER) | | none | none | none | 1, 2, 3, 4, 8 |
| `uctox_hv__tapvpwrvgnd_1` | ties nwell to VPWR and the substrate to VGND, placed with `tapcell -distance` 28 sites and at both row ends | | none | none | none | 2 |

The ratio of a buffer is its output stage's. A decap holds an n gate under a p
gate in every slot, with gates of 1.0 um or longer, and its bench holds it to
at least 1.5 fF a site across the supply (the 80% of gate-oxide capacitance
worked by hand from its gate area asks a little more of decap_8 and
decap_12). fill_1 draws its marker and nwell 0.33 um past each side and its
tip implant 0.11 um past, so that they merge with its neighbours', as the
kit's thick-oxide fill_1 does.

A cell aimed at 5 V carries the suffix `_5v` and is sized at tt_025C_5v00,
where the pfets need less width (inv_1_5v at 2.400 against inv_1's 2.764).
Each cell is off by up to 32% at the other supply's typical corner, as the
table shows, with each skew taken in the slowest side states as above.

Each network is sized so that every path from the output to its rail has the
same pull at the least width: the devices of the deepest path are unit
devices, a shallower path's are narrowed in proportion to its depth, and the
network widens where a device or a finger would fall under 0.42 um, the
narrowest width that the models bin. So nand2_1's nfets are unit devices, as
in the kit's cells, and nor2's series pfets are unit pfets at a ratio about
twice the first releases'. The arcs of one stack differ by their input's
place in it, and the ratio moves them all together, so the function table
tapers each stack: nand2's rail-side nfet and the rail-side nfet of a21oi's
A1/A2 stack are drawn at 0.8 of their width, and nor2's output-side pfet at
1.5 (review rows 62 and 84). `doc/layout_paths.md` works a21oi_1's pull-down
through the rule.

Each cell has a one-page datasheet in `views/datasheet/` with its pins,
devices, middle-point timing at the six corners, a picture of its layout and,
for context, the nearest sky130_fd_sc_hd cell's figures at 1.8 V.
`doc/layout_paths.md` explains the drawing engine.

## Stacked cells of equal pull

The first releases multiplied every device of a series stack by the stack's
depth, so that each arc had the pull of a unit inverter. Against the kit's
thick-oxide cells, that made nand2_1 and a21oi_1 1.6 and 1.7 times their area
at 1.25 and 1.23 times their delay times input capacitance. The stacked cells
are now sized with paths of equal pull (review rows 83 to 86). The figures
below are at the typical corner of each cell's supply, from the Liberty of
the build of 2026-12-22 (after, now in `views/lib/`) and of a384881 (before),
at the table's middle point (0.4 ns input transition). The delay is the worse
of cell_rise and cell_fall over every arc, the capacitance the largest input
pin's, and the skew the sizing record's. The kit's thick-oxide nand2_1,
nor2_1 and a21oi_1 take 5, 5 and 7 sites and 4.6, 4.5 and 4.8 fF, as they
were extracted side by side with ours at 91c61f4.

| cell | sites before | after | input capacitance before | after | delay before | after | delay times capacitance before | after | skew before | after |
|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | 8 | 5 | 7.00 fF | 3.28 fF | 262 ps | 387 ps | 1.84 ns fF | 1.27 ns fF | -5.22% | -3.05% |
| nor2_1 | 8 | 8 | 6.35 fF | 6.67 fF | 334 ps | 338 ps | 2.12 ns fF | 2.25 ns fF | 6.36% | 5.32% |
| a21oi_1 | 12 | 12 | 8.09 fF | 7.44 fF | 329 ps | 334 ps | 2.66 ns fF | 2.49 ns fF | 5.19% | -5.02% |
| nand2_1_5v | 8 | 5 | 6.25 fF | 3.34 fF | 198 ps | 300 ps | 1.23 ns fF | 1.00 ns fF | 6.84% | -4.59% |
| nor2_1_5v | 8 | 8 | 5.93 fF | 6.25 fF | 263 ps | 266 ps | 1.56 ns fF | 1.66 ns fF | 8.73% | -6.51% |
| a21oi_1_5v | 12 | 12 | 7.89 fF | 7.25 fF | 260 ps | 268 ps | 2.05 ns fF | 1.95 ns fF | -6.63% | 6.61% |
| nand2_2 | | 8 | | 6.81 fF | | 311 ps | | 2.12 ns fF | | 4.27% |
| nor2_2 | | 12 | | 13.14 fF | | 294 ps | | 3.86 ns fF | | 6.62% |
| a21oi_2 | | 12 | | 7.67 fF | | 375 ps | | 2.88 ns fF | | -4.09% |
| nand2_2_5v | | 8 | | 6.17 fF | | 235 ps | | 1.45 ns fF | | -5.95% |
| nor2_2_5v | | 12 | | 12.39 fF | | 228 ps | | 2.83 ns fF | | -8.02% |
| a21oi_2_5v | | 12 | | 7.32 fF | | 307 ps | | 2.25 ns fF | | 5.87% |

nand2_1 is now as small as the kit's, with less than half its former input
capacitance and a slower edge, 0.69 of its former delay times capacitance. nor2
keeps its devices, because balanced skew makes its series pfets wide under
either rule, and its output-side pfet is drawn at 1.5 now instead of 1.3,
which costs 5% of input capacitance and keeps every drive and supply within
8.1%. a21oi_1 keeps its 12 sites, because its 1.05 um A1 nfet still takes
two fingers in the 0.55 um n band, and its input capacitance falls by 8%. Its
wiring is the grid router's, which blocks two of the nine met1 tracks where
the net shapes blocked three. a21oi_2 and its twin size to about half of
a21oi_1's ratio, because the 0.42 um floor widens a21oi_1's pull-down by 1.9
but leaves a21oi_2's as the rule gives it.

`make stack-probe` swept the three functions on schematics under both rules
before any was drawn (`reports/stack_probe.md`, review row 83).

## Repairs from the second review

The buffers now take a first stage a quarter of the output stage, at inv_1's
ratio, and share the rail column between the stages. The figures below are at
tt_025C_3v30, read from the Liberty of the build of 2026-12-21 (after) and
from the committed Liberty of the first release (before). The delay is the
worse of cell_rise and cell_fall at the middle point of the table (0.4 ns
input transition, 22 fF). The kit's thick-oxide buf_2 and buf_4, which the
second review measured, take 7 and 10 sites and 2.7 fF and 4.6 fF.

| cell | sites before | sites after | A capacitance before | after | delay before | after | delay times capacitance before | after |
|---|---|---|---|---|---|---|---|---|
| buf_2 | 12 | 7 | 6.02 fF | 3.59 fF | 348 ps | 375 ps | 2.10 ns fF | 1.35 ns fF |
| buf_4 | 16 | 10 | 10.99 fF | 4.28 fF | 321 ps | 398 ps | 3.53 ns fF | 1.70 ns fF |

The decaps give these capacitances a site across the supply in the `decap`
bench of the `signoff run` of 2026-12-21 (the least of the six corners in
brackets).

| cell | fF a site at tt_025C_3v30 |
|---|---|
| decap_4 | 2.32 (2.30) |
| decap_8 | 2.85 (2.83) |
| decap_12 | 2.91 (2.88) |

`python -m uctox.draw.pin_access build/views/lef/uctox_hv__*.lef` counts, from each
LEF, the access points of each signal pin where a grid line (x = 0.24 + 0.48 k)
crosses a met1 track (y = 0.185 + 0.37 j), with an mcon on the pin's li1 there
and m1.2 from its met1 pad to the cell's met1, and the inner tracks that the
cell's met1 blocks. Every pin must offer two points on one grid line, and
every cell must leave five of the nine tracks free. The figures below are of
the build of 2026-12-22 (after) and of the committed LEFs of 9e2557b
(before), which counted any mcon position on the 5 nm grid. The number in
brackets is the most that one grid line offers.

| cell | points before | points after | blocked tracks after |
|---|---|---|---|
| inv_1, inv_2 and their `_5v` twins | A 2 (2), Y 1 (1) | A 2 (2), Y 2 (2) | 0 |
| inv_4, inv_4_5v | A 2 (2), Y 4 (1) | A 2 (2), Y 5 (2) | 1 |
| inv_8, inv_8_5v | A 2 (2), Y 10 (1) | A 2 (2), Y 2 (2) | 2 |
| buf_2, buf_2_5v | A 2 (2), X 1 (1) | A 2 (2), X 2 (2) | 0 |
| buf_4, buf_4_5v | A 2 (2), X 3 (1) | A 2 (2), X 4 (2) | 1 |
| nand2_1 | A 2 (2), B 1 (1), Y 5 (2) | A 2 (2), B 2 (2), Y 5 (2) | 1 |
| nand2_1_5v | A 4 (2), B 1 (1), Y 2 (1) | A 4 (2), B 2 (2), Y 3 (2) | 1 |
| nor2_1, nor2_1_5v | A 4 (2), B 1 (1), Y 1 (1) | A 4 (2), B 2 (2), Y 2 (2) | 1 |
| a21oi_1, a21oi_1_5v | A1 1 (1), A2 3 (3), B1 2 (2), Y 1 (1) | A1 2 (2), A2 3 (3), B1 2 (2), Y 4 (2) | 3 |
| conb_1 | HI 1 (1), LO 2 (2) | HI 2 (2), LO 2 (2) | 0 |

A wide gate is contacted for every two of its fingers, so that no finger
lies more than four squares of poly from a licon, and the contacts of one
input are tied on li1 or, where li1 would cross the output's columns, on a
met1 strap. `src/uctox/draw/gate_contacts.py` counts the squares on the drawn
poly of every cell as it is drawn (doc/layout_paths.md). The farthest finger
of each wide inverter, before (the build of 9e2557b) and after (the build of
2026-12-22):

| cell | poly squares before | after | gate contacts of the wide input before | after |
|---|---|---|---|---|
| inv_4 | 5.54 | 2.48 | 1 | 2 |
| inv_4_5v | 4.79 | 2.42 | 1 | 2 |
| inv_8 | 11.72 | 2.37 | 1 | 4 |
| inv_8_5v | 12.00 | 2.16 | 1 | 4 |
| buf_4 (A_N, the output stage) | 4.58 | 2.68 | 1 | 2 |

`make resistance-study` extracts inv_4 and inv_8 again with Magic's
`extresist` and times A to Y at the middle point of tt_025C_3v30 on that
netlist against `signoff extract`'s C-only one, with every net resistive and
with the input alone (`reports/resistance_uctox_hv__inv_8.md`). With one gate
contact, the input's resistance added 9.2 ps (5.9%) to inv_8's rise (155.0 ps
C-only) and 3.5 ps (1.9%) to inv_4's. With a contact for every two fingers it
adds 2.5 ps (1.6%) to inv_8 and 1.9 ps (1.0%) to inv_4, and Magic's path from
the pin to the farthest gate fell from 663 to 425 ohm. The C-only delays
grew by 0.9% (inv_8) and 0.3% (inv_4), from the straps and contacts, and
buf_4 and buf_4_5v were sized again (ratio 2.273 and 2.000, from 2.218 and
1.982). The cells' sites are unchanged.

The band-split study (`python -m uctox band-split`, 2026-12-22) drew the
nine first-release logic cells at their recorded ratios with the nwell edge
one step of 0.05 um either side, the unit nfet following the n band: 56 sites
at 1.465 um, where nand2_1 and a21oi_1 can't be drawn, 73 at the present
1.515 um, and 74 at 1.565 um. With the unit nfet held at 0.55 um, n bands of
0.65, 0.75 and 0.85 um took 73, 71 and 76 sites. The edge at 1.715 um (n band
0.75 um) is the fewest, and the library has not moved to it yet
(`library:study:band_split` in `signoff/pending`).

`tests/test_drive_grid.py` draws every logic function at drives 1 to 8 at
four ratios: those recorded for the function's lowest drive at each supply
and both ends of the range that the sizing loop may reach, 1.2 and 5.0. Each
drive above 1 must keep the pin columns of the library's drive-1 cell. 125 of
the 160 are drawn, with two access points on one grid line a pin and every
finger within four squares of a gate contact: 31 at the ratios of 3.3 V, 31
at those of 5 V, 32 at 1.2 and 31 at 5.0. The 35 others are listed in
`signoff/pending` (a21oi from drive 3 up, nand2_6 at the recorded ratios,
and nor2_6 to nor2_8), and the first releases' grid drew 46 of 80 at ratios
2.0 and 5.0. Where the fixed net shapes can't wire a cell, a grid router takes over
(review rows 92 to 95), and `views/paths.md` says which wired each cell.

## Characterisation and the fast corners

Every timed cell is characterised at the six corners of the specification,
the fast ones ff_n40C_3v60 and ff_n40C_5v50 among them. Each edge of a
table point now starts from its own operating point, and its hold, print
step and largest internal step follow the arc's pull and the corner
(doc/characterisation.md, Table rule). On this machine's full build of
2026-12-21, ngspice took 1086 core-seconds for the 114 timed cells and
corners (9.5 a cell and corner), where the decks of 91c61f4 took 1837 (16.1)
with the same six corners. a21oi_1 took 37 s a corner where it took 60.

The tables moved with the operating point. The delays of the inverters and
buffers moved by at most 0.17%; those of the stacked cells grew, a21oi_1's
A1 to Y rise by up to 7.4% (ss_100C_3v00, 0.2 ns, 0.5 fF) and nor2_1's by up
to 5.0%. The deck of before took each arc's second edge after a hold in which
the stack's inner node had crept on, and the operating point is the slowest
history that an input can have (review row 67). `make char-study` holds the table decks to a
reference deck at a quarter of the step and twice the hold for inv_1,
nand2_1 and a21oi_1 at tt_025C_3v30, ss_100C_3v00 and ff_n40C_5v50
(`reports/char_study.md`, run at ffa6ed2). Every delay and transition lies
within 0.1% or 0.1 ps, the worst at 0.60 of the bar. The stacked cells'
energies and pin capacitances do not, because the inner node's creep draws
charge for as long as the window lasts; they are listed as
`library:study:stack_creep`.

The skew of each logic cell at the typical corners and the fast corners, from
the skew bench in the `signoff run` of 2026-12-21 at ffa6ed2 (the difference of the rise
and fall delays over their mean, of the arc where it is largest, at the
middle point). The goal of 10% binds at the
typical corner of each cell's own supply (review row 1); each miss at a fast
corner stands in `signoff/pending` in a row of its own.

| cell | tt_025C_3v30 | tt_025C_5v00 | ff_n40C_3v60 | ff_n40C_5v50 |
|---|---|---|---|---|
| inv_1 | +0.0% | -13.3% | +4.4% | -12.5% |
| inv_2 | -0.1% | -18.4% | +5.8% | -19.1% |
| inv_4 | +0.1% | -23.5% | +7.2% | -25.5% |
| inv_8 | -0.1% | -31.6% | +8.0% | -35.2% |
| buf_2 | -0.1% | +4.3% | -5.2% | +4.6% |
| buf_4 | +0.2% | +5.8% | -2.6% | +6.9% |
| nand2_1 | -5.2% | -14.0% | +16.7% | -13.2% |
| nor2_1 | +6.4% | -27.0% | -11.0% | -33.2% |
| a21oi_1 | +5.2% | -21.5% | +9.5% | -24.6% |
| inv_1_5v | +8.7% | -0.3% | +13.7% | +1.7% |
| inv_2_5v | +10.7% | -0.3% | +17.6% | +0.9% |
| inv_4_5v | +15.3% | +0.0% | +25.3% | +5.3% |
| inv_8_5v | +18.5% | -0.4% | +30.9% | +4.7% |
| buf_2_5v | -1.8% | -0.2% | -7.8% | -1.7% |
| buf_4_5v | -2.9% | +0.2% | -6.5% | +0.0% |
| nand2_1_5v | +13.9% | +6.9% | +28.7% | +18.4% |
| nor2_1_5v | +19.3% | +8.7% | +20.2% | -13.1% |
| a21oi_1_5v | +17.0% | -6.6% | +21.6% | +8.2% |

The routed block's least hold slack was 4.358 ns at ff_n40C_3v60 and
4.271 ns at ff_n40C_5v50 with minimum RC in the build of ffa6ed2, and is
4.361 ns and 4.273 ns with the redrawn cells of fffc31c
(`reports/block_timing.md`).

## Platform and block

`platform/uctox_hv/` is an OpenROAD-flow-scripts platform for these cells. Its
technology LEF (`views/lef/uctox_hv.tlef`) is written from
`template/stack.yaml`, which names the kit's rule behind every width, spacing
and enclosure and carries the kit's typical RC values. `block/` holds a small
output control block of every row cell, which `make block` places and routes
with the platform and times at the six corners, for hold at the fast ones with
minimum RC. The routed block passes the
DRC and LVS of signoff's routed check, and `reports/block_timing.md` gives its
slack. `doc/platform.md` describes both. Filler placement uses fill_8 down
to fill_1, and `make block` fails when any site of a row is left uncovered.

Everything else that the library still lacks is listed in `signoff/pending`.

## Source

The generator in `src/uctox/` has one package for each stage of the flow, in
the order of the table below, and a package imports only the packages above
it. `paths.py` holds the repository and build folders that every stage uses,
and `__main__.py`, the command line `python -m uctox`, may import any of them.
The cell model needs the diffusion bands and the committed ratio before
anything is drawn, so `cell/planning.py` and `cell/record.py` sit with it.
The per-cell draw steps live in `draw/steps.py`, where both the command line
and the sizing loop call them. `tests/test_house.py` fails on an import of a
later stage, an import circle or an import inside a function.

| package | flow steps | modules |
|---|---|---|
| `cell/` | spec | `spec`, `template`, `rules`, `functions`, `logic`, `corners`, `planning`, `record`, `model` |
| `draw/` | schematic, layout, abstract | `cdl`, `layout`, `placement`, `wiring`, `router`, `contact_fill`, `gate_contacts`, `pin_access`, `magic` (Magic scripts in `tcl/`), `lef`, `steps` |
| `timing/` | characterisation, sizing, skew bench, signoff cell list, stack probe | `spice`, `stimulus`, `char`, `agreement`, `sizing`, `skew`, `configuration`, `liberty`, `probe`, `study` |
| `views/` | model, datasheet, resistance study | `verilog`, `datasheet`, `resistance` |
| `block/` | platform, block, block timing | `techlef`, `block` |

## Adding a cell

A new cell is one spec, for example `specs/nand2_3.yaml`:

```yaml
function: nand2
drive: 3
supply: 3.3
```

The file is named after the function, the drive and, for 5 V, `_5v`. `ratio`
is optional. Without it `make size` starts at the template's 2.6, and it runs
at most the template's five rounds. Once the cell is sized, we give its spec
the ratio where its first sizing settled, so that a later sizing starts there
(review row 33). Then, from the top of the repository:

| step | command |
|---|---|
| put the cell in the signoff configuration's cell list (`signoff/uctox_hv.cells.toml`) | `make signoff-cells` |
| solve the P/N ratio of a logic cell into `views/sizing.yaml`, keeping every other record | `make size CELLS="nand2_3"` |
| build every view | `make` |
| place a row cell in the control block | add an instance to `block/uctox_hv_ctl.v` |
| give a decap or fill cell its stand-in bench | add an instance to `benches/decap.sp` or `benches/fill_3v3.sp` and its `[[spec]]` row to `signoff/uctox_hv.toml` |
| copy the views, the skew bench and the cell list for commit | `make views` |
| test and sign off | `make check` |

`make size` runs `make signoff-cells` itself. The skew bench and its stretch
rows follow the specs by themselves. A step that needs one of the hand-written
files stops early with one line that names the file to edit: the extraction
when `signoff/uctox_hv.cells.toml` does not list every spec, `make` when a
decap or fill cell lacks its bench instance or row, and `make block` when the
block netlist lacks a row cell or holds one that has no spec. A refused spec
stops only its own cell, with one line that names the spec file, the key and
the reason, and `make -k` builds every other cell.

## Commands

| command | what it does |
|---|---|
| `make` | builds the library views into `build/`, characterisation included |
| `make check` | builds, runs the tests and `make sizing-check`, then `signoff run signoff/uctox_hv.toml`, then the tests that read its figures |
| `make size` | solves each logic cell's P/N ratio into `views/sizing.yaml` (a design step, never run in CI); `CELLS="..."` narrows it to those cells and the buffers that read them, and keeps every other record |
| `make signoff-cells` | writes the cell list of the signoff configuration, `signoff/uctox_hv.cells.toml`, from `specs/` (a design step) |
| `python -m uctox char-agree OLD NEW` | compares two characterisation results (`build/char/CORNER/CELL/results.json`) figure by figure and fails where a delay or transition differs by more than 0.1% and 0.1 ps, an energy by more than 0.1% and 0.1 fJ, a pin capacitance by more than 0.1% and 0.01 fF or a leakage by more than 0.1% and 1e-6 nW |
| `make char-study` | characterises inv_1, nand2_1 and a21oi_1 at tt_025C_3v30, ss_100C_3v00 and ff_n40C_5v50 with the table rule and with its reference (`python -m uctox char-reference CELL CORNER`, a quarter of the step and twice the hold), and writes `reports/char_study.md` (a design step, never run in CI) |
| `make resistance-study` | extracts inv_4 and inv_8 again with Magic's `extresist` and times A to Y at the middle point of tt_025C_3v30 with resistance against `signoff extract`'s C-only netlist (`python -m uctox resistance-study CELL`), and writes `reports/resistance_CELL.md` (a design step, never run in CI) |
| `make sizing-check` | sweeps each logic cell around its recorded ratio and fails when the best lies more than one grid step away |
| `make block` | builds the platform into `build/platform/`, runs the flow on the control block into `build/block/`, checks that it holds every row cell, and times it at every corner |
| `python -m uctox.draw.pin_access LEF...` | counts each signal pin's access points and the met1 tracks that each cell blocks, and fails a pin under two points or a cell that blocks more than four of the nine inner tracks |
| `python -m uctox band-split CELL...` | draws the logic cells with the nwell edge one step either side, the unit nfet following the n band, and at n bands of 0.65, 0.75 and 0.85 um with the unit nfet held, and prints the total sites at each edge |
| `make stack-probe` | sweeps the ratio of nand2, nor2 and a21oi at drive 1 on schematics, under the first releases' stack-depth rule and the rule of equal pull, with and without each taper, and writes `reports/stack_probe.md` (a design step, never run in CI) |
| `make drawn-a21oi`, `make drawn-5v` | draws only the cells of one function or one supply again, for a change that touches only them (the planted faults use it) |
| `make views` | copies `build/views/` (datasheets included) over the committed `views/`, the skew bench into `benches/`, the generated platform files into `platform/uctox_hv/` and the block's timing into `reports/` |

Both `make` and `make check` set up their own Python environment in `.venv`
from `pyproject.toml` (gdstk, PyYAML and liberty-parser from PyPI). They need
`PDK_ROOT` pointing at the folder that holds sky130A, and Magic, KLayout,
ngspice, OpenROAD and `signoff` on the path. `make block` and `make check` also
need OpenROAD-flow-scripts in `FLOW_HOME` (default `/opt/orfs/flow`), and `make check` needs Icarus
Verilog (`iverilog`) on the path. `make -j N` runs N characterisation
workers at once, each one ngspice process with one thread.

## Sign-off

The project needs the `signoff` tool, which judges what the build has made
(DRC, abutment, LVS, extraction, LEF, originality, the Verilog and Liberty
against the transistors, the skew bench's rows, and the DRC and LVS of the
routed block).
`signoff/uctox_hv.toml` names the views, corners' Liberty and the benches, and
includes the locked limits and the generated cell list. Only SIGNOFF PASS is
signed off. A figure not met stands in `signoff/pending` with its reason, and a
run then ends in SIGNOFF OPEN. The list also holds every cell, corner, bench
and budget that is not built or met yet. Those of its rows that are the
project's own (cells, faults and corners not built yet, the budget) name
nothing that `signoff run` checks, so a run ends in SIGNOFF PASS when nothing
fails while the list still holds them. No release is cut until the list is
empty.

## CI budget

`.ci/run` installs what it uses, draws every cell, characterises the logic
cells and the tie cell, runs `make sizing-check`, builds the platform and the
routed block, runs `make check`, and prints each stage's time and
`signoff/pending`. It runs make with as many jobs as the machine has cores
(`nproc`), and `make check` with as many pytest workers. CI must end within
60 minutes on a two-core machine, and we plan for 45. The figures below come
from `.ci/run` on clean clones under `taskset -c 0,1` with an empty HOME, all
of 2026-12-21 but the first and the last two: the first release's run of
2026-12-20, the run of b81bc3d (the kit's continuous models only), the run of
511ce2a (the last before the cells aimed at 5 V), the runs of eef1c10 and
a326c34 with the 5 V cells, the run of ffa6ed2 with the six corners and the
table rule, the run of fffc31c (2026-12-22) with the pins on the grid and
the gate contacts, and the run of 16fc510 (2026-12-22) with the stacked cells
of equal pull, the six drive-2 cells and the drive grid of 160 cells. Its
check stage ran while a second clean-clone CI used the machine's other six
cores.

| stage | 2026-12-20 | b81bc3d | 511ce2a | eef1c10 | a326c34 | ffa6ed2 | fffc31c | 16fc510 |
|---|---|---|---|---|---|---|---|---|
| install (apt, Python environment) | 17 s | 48 s | 36 s | 48 s | 50 s | 23 s | 23 s | 29 s |
| draw (CDL, GDS, .mag, LEF, technology LEF, paths) | 61 s | 94 s | 79 s | 172 s | 187 s | 75 s | 87 s | 184 s |
| characterise (extraction, every corner, Verilog, skew benches, datasheets) | 1456 s | 879 s | 639 s | 1496 s | 1563 s | 624 s | 737 s | 1222 s |
| sizing-check | 62 s | 31 s | 22 s | 65 s | 67 s | 29 s | 36 s | 59 s |
| block (platform, place and route, masters and gap check, timing at every corner) | 45 s | 115 s | 74 s | 131 s | 126 s | 55 s | 72 s | 62 s |
| check (tests, `signoff run`, agreement test) | 453 s | 1864 s | 1453 s | 1884 s | 1156 s | 494 s | 643 s | 1781 s |
| total | 2094 s | 3031 s | 2304 s | 3796 s | 3149 s | 1300 s | 1598 s | 3337 s |

The runs up to a326c34 time four corners, ffa6ed2 six. The characterise
stage of ffa6ed2 took 624 s on two cores for 114 timed cells and corners,
10.9 core-seconds each, within the plan's 15 (Uctox architecture, Budgets,
says why). In a326c34 it took 1563 s for 76, 41 core-seconds each, and in
the clean-clone run of 91c61f4 that the issue of the fast corners names,
1204 s for 76, 31.7 each. The table rule (doc/characterisation.md, Table
rule) made the saving: each edge a copy of its own, the hold and the largest
internal step sized to the arc's pull and the corner, the ramp in 20 pieces.
On this machine's eight cores, the ngspice seconds of the 114 decks fell
from 1837 at 91c61f4's rule to 1086. In the run of fffc31c the stage took
737 s, 12.9 core-seconds a cell and corner, and CI 1598 s in all, with the
tests on two workers taking 299 s. In the run of 16fc510 the stage took
1222 s for 150 timed cells and corners, within the plan's 25 minutes but
16.3 core-seconds each against its 15 (`library:budget:characterisation` in
`signoff/pending`). The four a21oi cells took 1351 of the 2389 ngspice
seconds of the stage in an 8-core build of the same cells. The draw stage
doubled because the router wires those four cells, and `views/paths.md`
draws every cell again. The tests took 1264 s on two workers, because they
now draw 160 cells of the drive grid, where the grid router spends up to
200 rounds on each of the 35 that fail. CI took 3337 s in all, within the
hour but over the 45 minutes planned (`library:budget:ci` in
`signoff/pending`).

The machine's speed varies from run to run. The draw stage of ffa6ed2 took
75 s where a326c34's took 187 s for the same cells, so part of the fall of
every stage may be the machine's. In a326c34 the check stage took 1156 s, of
which the tests took 509 s on two pytest workers and `signoff`'s faults
check 470 s; in ffa6ed2 the tests took 158 s on two workers, and the faults
check, the last to end, ended 217 s into `signoff run`. The cells aimed at
5 V had taken eef1c10 over the hour (3796 s), because `make check` swept the
sizing again and a fault drew every cell again (review row 65).
