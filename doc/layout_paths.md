# Layout paths

The plan draws each cell with PDKMaster and c4m-flexcell first and falls back
to our own gdstk drawing when flexcell cannot give our ratio, pins, rails or a
clean layout. `views/paths.md` records the path that each cell took.

## Flexcell on the inverter

`make flexcell-trial` builds an environment of its own with PDKMaster 0.12.1,
c4m-pdk-sky130 0.2.7, c4m-flexcell 0.4.7 and pdkmaster-io-klayout 0.1.8, runs
`doc/flexcell_trial.py`, and checks the result with the kit's
`sky130A_mr.drc` (FEOL, BEOL and off-grid rules on). The script sets a
`StdCellCanvas` to our template: height 4.07 um, placement grid 0.48 um,
0.48 um rails, the g5v0d10v5 devices at L = 0.5 um, our widths (nfet 0.55 um,
pfet 1.43 um) as the canvas minimum, and hvi as the canvas's inside layer with
zero enclosure.

The run of 2026-12-20 gave these results for `inv_x0`, the drive that takes
the canvas minimum widths.

| item | result |
|---|---|
| device widths | nfet 0.55 um and pfet 1.43 um for drive 0; drive 1 takes the canvas maximum (1.18 um and 1.75 um), so our ratio is reachable only at drive 0 |
| rails | li1 strips inside the cell (y 0 to 0.48 and 3.59 to 4.07), no met1 at all |
| pins | li1 columns centred on x = 0.295 and 1.075, off our 0.24 + 0.48 k grid |
| marker | hvi from x = 0 to 1.44 as asked, but 0.01 um past the bottom and top edges |
| nwell | x from -0.33 to 1.77 and up to y = 4.40, outside the marker |
| DRC | 14 errors: nwell.9 (1), nsdm_psdm_overlap (2), licon.1 (2), licon.3 (4), licon.5 (4), li.3 (1) |

Flexcell warned that gate oxide should not be added to the inside layer, and
we found no canvas setting for met1 rails centred on the cell edges. The rails
and pins can't be carried, and the layout is not clean at our row height, so
the inverter and the tap that abuts it are drawn with gdstk.

## gdstk path

`src/uctox/draw/layout.py` draws each cell in integer nanometres from the template
and the rule tables, writes GDS into `build/gds/`, and Magic reads that GDS
with `gds maskhints yes` and saves the .mag, which is the committed layout.
The marker, the implant bands and the tip-implant band are drawn across the
full cell width and survive in the .mag as mask hints, so abutted cells form
one shape on each of these layers.

The bands stop short of the rail edges by half of their spacing rule (0.19 um
for nsdm and psdm, 0.35 um for hvntm). A tap sits on the other polarity near
each rail, so without that gap a tap in the next row would meet a logic cell's
band at a corner. The first `signoff run` of the full-height bands showed
exactly that (nsdm.1, psdm.1, hvntm.1 and hvntm.2 in the abutment check).

| band | logic cell (um) | tap (um) |
|---|---|---|
| nsdm | 0.19 to 1.515 | 1.895 to 3.88 |
| psdm | 1.515 to 3.88 | 0.19 to 1.135 |
| hvntm | 0.35 to 1.515 | none |
| n diffusion | 0.535 to 1.085 | p-tap 0.315 to 1.01 |
| p diffusion | 1.845 to 3.755 | n-tap 2.02 to 3.755 |

One finger pair therefore holds w_n = 0.55 um and a pfet of up to 1.91 um, a
ratio of up to 3.47. Wider devices will be split into fingers.

Diffusion stays 0.185 um from the side edges (half the 0.37 um hv n+diff to
p+tap spacing) and li1 0.085 um, so any cell can sit beside any other in
either orientation. A signal pin is the whole li1 shape of its net and holds an
mcon-sized square centred on its column (x = 0.24 + 0.48 k) and on a met1
track (y = 0.185 + 0.37 k, the same cell y in either row orientation).

## Drawing engine

Every logic function is drawn by one engine in `src/uctox/draw/layout.py`, from the
devices that the cell model lists. The model sizes each network of the
function table so that every path from the output to its rail has the same
pull: the devices of the deepest path are unit devices (w_n, or the ratio
times w_n for a pfet, times the drive), a shallower path's devices are
narrowed in proportion to its depth, and each device takes its taper where
the table gives one (nand2's rail-side nfet and a21oi's A2 nfet at 0.8,
nor2's output-side pfet at 1.5). Where a device or one of its fingers would
fall under 0.42 um, the narrowest width that the models bin, the whole
network widens until none does. a21oi_1's pull-down is the example: A1, A2
and B1 would be 0.55, 0.44 and 0.275 um, B1 takes the network up by 1.53 to
0.84, 0.67 and 0.42 um, and since the 0.84 um A1 is split into two fingers
of its stack, the 0.336 um fingers of A2 take it up by 1.25 more, to 1.05,
0.84 and 0.525 um. The floor works at the cell's own drive, so a21oi_2's
nfets are 1.10, 0.88 and 0.55 um, and each drive solves its own ratio.

A device wider than its band is split into equal fingers in parallel, and a
series stack that holds a fingered device is repeated as whole stacks. A node
between two single devices of the stack (nand2's n stack, nor2's p stack,
a21oi's A1/A2 nfets) is a diffusion shared by those two alone, so each copy
keeps its own and leaves it without a contact. A node that a parallel group
touches (a21oi's pull-up node between B1 and A1||A2) takes a contact column
in every copy anyway, so the copies share it, as in the kit's a21oi_2, and
fewer nets have to be joined across the row. The CDL writes exactly that
list, so netgen only has to merge parallel fingers.

The cell is a row of slots on a 0.78 um pitch (a 0.5 um gate, a 0.17 um
contact and two 0.055 um licon.11 spacings), starting at x = 0.72 um. Each
slot holds an n gate, a p gate or both for one input, and neighbouring devices
in a row share their diffusion. A slot left empty in one row breaks that row's
diffusion, with 0.49 um between the two ends (hvdifftap.15a asks 0.3 um).
`src/uctox/draw/placement.py` searches the gate orders with the fewest slots, for
at most 100,000 steps, and keeps at most 200 of them. They are tried in order
of the fewest contacted columns off the rails, which is the least drain
capacitance, then with the earlier stages to the left, then with the rails at
the left end. A shared diffusion goes without a contact only when its node is
not a port or a gate and touches exactly the two devices beside it.

Neighbours of unequal width may share a rail column, as buf's two stages do.
The narrow diffusion runs on under the wide gate, and the wide one stops
0.075 um (poly.4) short of the narrow gate, which leaves it 0.25 um (poly.7)
before its own gate. Such a column is 0.325 um wide instead of 0.28 um, and
its contacts stand in the narrow band. Where it saves a site, the two end
columns of a diffusion keep 0.04 um at the end (licon.5) and 0.06 um above and
below, which licon.5c allows on one pair of sides.

A poly stripe crosses only the band of its own device and reaches into the gap
between the bands, where neighbouring stripes of one input are tied by a poly
bar at the gate-contact height (y 1.225 to 1.495 um). The tied stripes are
taken two by two, and each pair offers a licon and an li1 pad on either of
its slots. A contact reaches its own finger and its neighbours within four
squares of poly, but not a finger two slots away, so a group of more than
two stripes takes a contact for every two, and the wiring joins them as it
joins any other terminals of the net. In inv_8 the four contacts of A stand
on stripes 0, 2, 4 and 6, tied by a met1 strap on the track at 0.925 um,
because an li1 tie would cross the output's columns (Uctox architecture, One
drawing engine for every function, allows met1 there). `src/uctox/draw/gate_contacts.py` holds every drawn cell to four
squares: it counts, on the drawn poly with each gate set aside, the squares
of the cheapest path from a gate contact to the edge where each finger meets
its diffusion, a run along x costing its length over the poly's height and a
run along y its length over the width. inv_8's farthest finger was 11.7
squares with its single contact (worked by hand in `tests/test_gate_contacts.py`)
and is 2.4 now. In a function that
allows it (decap today, the flip-flops' transmission gates later), one slot
holds an n gate and a p gate of different nets: the poly is cut between the
bands, and each gate is contacted at one end of the stripe, which takes a
gate of at least 0.87 um and a p band that starts at 1.88 um.

`src/uctox/draw/wiring.py` then joins the terminals of each net, first with li1
risers to one lane centred on a met1 track and, where no li1 lane fits, with
an mcon on each terminal and a met1 strap on one track. Every candidate is
held to li.3, m1.2 and ct.2 against all that is already placed, including
pieces of its own net that would leave an open notch. The ports are wired
first, and each port's pin is chosen as soon as its net is wired, so that the
later nets route round it. A pin is an access square on a free pin column
(x = 0.24 + 0.48 k) and a met1 track, with room around it for the router's
met2 via pad (0.32 by 0.26 um) at m1.2 from every met1 shape of the cell
(review row 27). The pin must offer two access points on one grid line, two
crossings of that line with met1 tracks where an mcon centred on the crossing
lies on its li1 with that room, because a router's tracks run there and an
off-grid via costs a dense block its routes. A pin whose li1 reaches only one
such crossing gets an li1 bar over two neighbouring tracks of its column
(inv_1's A covers the tracks at 1.295 um and 1.665 um), grown sideways to meet
the net's own li1 where a bar of its own would leave a notch, and room for the
via pad is kept on both tracks of the bar. `src/uctox/draw/pin_access.py`
counts the points the same way from each LEF. The search counts each candidate
wiring it tries, 10,000 for one gate order and 20,000 for the cell.

Where those net shapes can't wire any gate order, the first six orders go to
a grid router (`src/uctox/draw/router.py`), in the manner of LibreCell's
cell router. Its nodes stand on the nine inner met1 tracks at every column
of the cell (the contact columns, the gate centres and the pin grid lines),
joined by li1 along tracks and columns, by met1 along tracks only, and by an
mcon at each node. Each port must hold an li1 piece on a pin grid line
across two neighbouring tracks, with room for the via pad at both points,
and a higher drive keeps drive 1's column. Each net is routed terminal by
terminal with Dijkstra's search, and the nets negotiate for the resources
they share as in PathFinder: a resource that another net holds, or that
lies within its spacing, costs more in each round, and one that stays
contested takes a history cost. A track that no net's met1 has taken yet
costs extra, so that straps share tracks, and when a wiring blocks more than
four tracks, the met1 of its least-used track is pushed off in the next
round. A wiring is taken only when it passes the same checks as the fixed
shapes, after any gap under the spacing within one net has been filled, and
once an order is wired, up to 20 more rounds look for a wiring on fewer
tracks. The router gives one order at most 80 rounds and the cell 200 over
all its orders, and among the wired orders it keeps the narrowest, then the
one that blocks the fewest tracks. A cell that neither way wires fails in one
line that names its spec file and what each said.
Among the cells of the library, a21oi_1, a21oi_2 and their `_5v` twins are
wired by the router, and `views/paths.md` says which way each cell was wired.

Every drive of a function keeps the pin columns of drive 1 at the same ratio,
which the engine draws first, and its gate-order search first asks for orders
that begin as drive 1's does. Among the wired gate orders of least width the
engine keeps the one whose met1 blocks the fewest of the nine inner tracks,
comparing up to six, and refuses any that blocks more than four.
`tests/test_drive_grid.py` draws every logic function at drives 1 to 8 and
ratios 2.0 and 5.0 this way. 34 of the 80 can't be drawn within the counts
(signoff/pending, `library:test:drive_grid`), none of them a cell of the
library.

| cell | slots | sites | blocked met1 tracks |
|---|---|---|---|
| inv_1 | 1 | 3 | 0 |
| inv_2 | 2 | 5 | 0 |
| inv_4 | 4 | 8 | 1 |
| inv_8 | 8 | 15 | 2 |
| buf_2 | 3 | 7 | 0 |
| buf_4 | 5 | 10 | 1 |
| nand2_1 | 4 | 8 | 1 |
| nor2_1 | 4 | 8 | 1 |
| a21oi_1 | 6 | 12 | 3 |
| conb_1 | 2 | 5 | 0 |
| decap_4 | 1 | 4 | 0 |
| decap_8 | 2 | 8 | 0 |
| decap_12 | 4 | 12 | 0 |

`views/paths.md` records the gate order, the contacted columns, the fingers,
the blocked tracks, the poly squares to the farthest finger and the access
points of each pin on the grid for every cell.

## Decap and fill_1

A decap is named by its width in sites. Its slots hold an n gate under a p
gate with long gates: as many 1.0 um gates as fit, each stretched to fill the
width (decap_4 one of 1.02 um, decap_8 two of 1.33 um, decap_12 four of
1.0 um). Each slot is a tie pair, the pfet's gate held low by an nfet whose
gate its own drain holds high, and the columns alternate so that every gate is
wired to a diffusion beside its slot.

fill_1 is narrower than the 0.6 um marker width (hvi.1), so it draws its
marker and nwell 0.33 um past each side edge and its tip-implant band 0.11 um
past. Alone it meets hvi.1 and hvntm.1, and beside a neighbour the shapes
merge with the neighbour's own.

## Contact fill

A diffusion that holds fewer contacts than fit is legal, so DRC, LVS and the
LEF check all pass it, but the cell is slower and each contact carries more
current. `src/uctox/draw/contact_fill.py` therefore checks every drawn cell before
its GDS is written, and the build stops when a region is short.

The check reads the layout only. It cuts each diffusion at the poly stripes
that cross it and takes each piece as one region, with the licon enclosure at
the diffusion's ends (0.06 um, licon.5c), the licon to gate spacing beside a
gate (0.055 um, licon.11) and 0.04 um above and below (licon.5). A column
whose li1 does not run into a rail strap also keeps 0.17 um of li1 spacing and
the 0.08 um li1 end enclosure from that strap (li.3, li.5). A tap region keeps
0.12 um at its ends (licon.7). A gate contact stands where its li1 pad lands on
poly, inside the 0.05 um poly enclosure (licon.8) and clear of the diffusions
by 0.19 um (licon.14) or 0.235 um to a p diffusion. Each region must hold as
many 0.17 um licons at 0.17 um spacing as fit in it, counting overlapping
licons as one. A piece of diffusion between two gates may hold none, because
a series node that touches only those two devices needs no contact. Any other
region without a licon, a licon outside its region and a licon in no region
all fail.

| cell | region | licons |
|---|---|---|
| inv_1 | source and drain in the n band | 1 each |
| inv_1 | source and drain in the p band | 4 each |
| inv_1 | gate pad | 1 |
| tapvpwrvgnd_1 | p-tap | 1 |
| tapvpwrvgnd_1 | n-tap | 4 |

`tests/test_contact_fill.py` covers the drawn cells, a diffusion one licon
short, licons stacked on one spot, a missing layer, empty regions, a tap just
past room for a second licon, gate pads in both orientations and an open
diffusion end. The `short_contact_step` fault steps each contact row by the
licon size less its spacing, which leaves every column with one licon, and
must fail that test.

## LEF abstract

`src/uctox/draw/lef.py` reads the GDS back and writes the abstract. VPB is the
nwell clipped to the prBoundary, VNB the pwell band below the nwell, and every
nwell shape that crosses the prBoundary is written whole as an nwell OBS.
`tests/test_nwell_obs.py` compares that OBS with Magic 8.3.629's
`lef write -hide` on two cases drawn by the generator.

| case | Magic's nwell OBS | ours |
|---|---|---|
| tap, nwell 0.19 um out on the left, right and top | -0.19 1.515 1.15 4.26 | the same |
| inverter, nwell 5 nm inside the left, right and top edges | none | none |

Magic writes no nwell OBS where VPB is a port on the nwell (it puts the whole
nwell into the pin), and for a cell with unlabelled wells it writes every tile
of the well plane under `LAYER nwell`, the pwell that it grows around a p-tap
included. The test therefore takes as Magic's nwell OBS only the rectangles
that overlap drawn nwell. It also means that Magic writes an nwell OBS for an
unlabelled nwell wholly inside the prBoundary, where our writer writes none.
