# Characterisation, sizing and skew

Every timing view of a logic cell comes from our own ngspice runs on the netlist
that `signoff extract` writes to `build/extracted/CELL.spice`, with the kit's
models from `libs.tech/combined`. Each deck includes the continuous models of
the corner's section of `sky130.lib.spice` (its `.param` lines and its
`continuous/` files) and leaves out the section's legacy discrete models of RF
devices, vpp capacitors, SONOS and SRAM cells, which no cell of ours holds. An
extracted device without a model then stops the run with ngspice's "unknown
subckt". Loading the whole section took 5.9 s for one nfet and the continuous
part 0.09 s, with the same drain current to ten digits, and ngspice pays the
load again at every `reset`, so inv_1's 49 points went from 18.2 s to 9.0 s on
one core. The same stimulus code (`src/uctox/timing/stimulus.py`)
drives the cell in the characterisation workers, in the sizing sweep and in the
skew bench, so the three see the cell the same way.

## Stimulus

A cell is simulated as a set of copies, one for each timing arc, each side
state that lets the arc through and each input edge. An inverter has two
copies, one whose input rises and one whose input falls. An a21oi has ten (A1,
A2, and B1 under three states of A1 and A2, each edge of each). All copies sit
in one deck and run in one transient. Each copy starts from its own operating
point, so the input has been at its first level for as long as it takes to
settle, and its only edge starts at 0.2 ns. The ramp is straight, and its 20%
to 80% time is the table's input transition.

Each edge starts from its operating point because a stack's inner node never
settles after an edge. With both edges in one transient, a21oi_1's A1 to Y
rise at ss_100C_3v00 (0.2 ns, 0.5 fF) came out 1.1% quicker with half the
hold and 0.9%, 1.7%, 3.0% and 4.1% slower with 2, 4, 16 and 64 times the
hold, because the pull-up node between B1's pfet and the A pfets creeps
down below a threshold of Y in the subthreshold region. From its operating
point the same edge takes 171.5 ps against 159.6 ps. That is the slowest
history the input can have, so the table holds the slower figure.

### Table rule

The time of each table point follows the cell and the corner.

| quantity | rule |
|---|---|
| output time constant | inv_1's slower output transition per fF of load at the corner (template, `unit_transition_ps_per_ff`), over ln 4 |
| load | the table's load plus 3 fF a unit of drive for the output's own drains |
| hold after the edge | the ramp, then as many time constants as take the load's C V^2 down to 0.05 fJ, at the arc's pull (the drive over the depth of its deepest path), plus 4 fF of inv_1 input for each stage before the output stage at its share of the drive |
| expected output edge | the transition at the drive alone, or a twentieth of the ramp if longer |
| print step | the quicker of the ramp and the expected edge over 40, at least 0.5 ps |
| largest internal step | the expected edge over 60, at least the print step |
| input ramp | cut into 20 straight pieces |
| stop | 1.618 largest steps past the hold |

The hold follows the deepest path because a stacked cell pulls through it
at a share of its drive, and the expected edge follows the drive alone
because nand2_1's rise through one pfet is as quick as inv_1's. With the
edge at the deepest path's pull, nand2_1's rise transitions moved by up to
0.22% at ff_n40C_5v50.

The largest internal step follows the output edge, and so grows far past
the ramp at a large load. The corners of a PWL source are breakpoints, after
which ngspice restarts with a tenth of a step, so the ramp's 20 pieces hold
the steps inside the ramp to a share of it. With the largest step at the
output edge and an unbroken ramp, nand2_1's A to Y rise at 0.1 ns and
0.16 pF came out 0.05% quick, because the cell's answer to the ramp itself
(the gate's kick through its drain) was stepped over. With
10 pieces it was 0.004% off and with 20 pieces 0.001%.

The charge of each supply and of the switching input is read from a
capacitor of 1 pF that a current-controlled source charges with that
source's current, so ngspice integrates it the way it integrates the load.
A measure's own integral of the current over the printed points strayed by
up to 0.4% of an energy at the largest loads, where the internal energy is
the small difference of the supply's energy and the load's C V^2. The
capacitor's 1 TOhm resistor carries the steady current of the operating
point, which each window adds back to the charge.

A stop time half a step past a single edge stopped an inv_1 deck with
"timestep too small" at the stop, as a whole number of steps did for nand2
before, so the stop lies an awkward 1.618 largest steps past the hold.

### Reference

Every change of the table rule is held to a reference deck (`python -m uctox
char-reference CELL CORNER`), which starts each edge from its operating point
as the table rule does, at a quarter of the sizing rule's print step for both
the print step and the largest step, and with twice the longer of the two
rules' holds. `python -m uctox char-agree OLD NEW` compares two runs figure by
figure.

| figure | agrees within |
|---|---|
| delay, transition | 0.1% or 0.1 ps |
| energy | 0.1% or 0.1 fJ |
| pin capacitance | 0.1% or 0.01 fF |
| leakage | 0.1% or 1e-6 nW |

Energies near zero are differences of supply integrals, so their bar needs a
floor in their own unit. `make char-study` runs both decks for inv_1, nand2_1
and a21oi_1 at tt_025C_3v30, ss_100C_3v00 and ff_n40C_5v50 and writes
`reports/char_study.md`, with ngspice's seconds for each deck and the worst
point of each kind.

Every delay and transition of the study lies within its bar, the worst at
0.60 of it (nand2_1's B to Y rise transition at ff_n40C_5v50). The energies
and pin capacitances of the stacked cells do not, and no step can bring them
there. A stack's inner node creeps on after its edge, and the charge that it
draws grows with the log of the window, so each doubling of the window adds
about the same energy. In the study of 2026-12-21 (`make char-study` at
ffa6ed2), nand2_1's B to Y rise energy at 0.05 ns and 0.5 fF was 81.46 fJ
against the reference's 81.91 fJ at tt_025C_3v30, 4.4 times the bar's floor,
and a21oi_1's A2 to Y fall energy there -26.74 fJ against -25.40 fJ at
ff_n40C_5v50; a21oi_1's A2 rise capacitance at ss_100C_3v00 was 7.879 fF
against 7.891 fF, 1.2 times the bar. inv_1 met every bar at the three
corners, its worst energy at 0.57 of the bar. The deck of before failed its
own reference the same way. The misses are listed in `signoff/pending` as
`library:study:stack_creep`.

The sizing sweep and the skew bench still take both edges in one transient
(`stimulus.timing`), because they only read delays at the middle point and
`signoff` runs the bench at every corner. At the middle point a21oi_1's A1
rise creeps by 0.27% for each doubling of the hold at ss_100C_3v00. The
difference from the tables is listed as `library:stimulus:bench_second_edge`.

## Tables

The template (`template/uctox_hv.yaml`, section `characterisation`) holds the
table axes.

| axis | values |
|---|---|
| input transition (ns) | 0.05, 0.1, 0.2, 0.4, 0.8, 1.5, 3.0 |
| output load (pF) | 0.0005 to 0.5 times the drive, geometric, two significant digits (drive 1: 0.0005, 0.0016, 0.005, 0.016, 0.05, 0.16, 0.5) |
| middle point | 0.4 ns and the fourth load (16 fF for drive 1) |

The middle point sets the skew, the sizing sweep and the Verilog specify delays.

## Worker

`python -m uctox char CELL CORNER` is one worker. It runs one ngspice process with
one thread in `build/char/CORNER/CELL/`, loads the models once, and goes through
the 49 table points with `alterparam` and `reset`. make starts one worker for
each cell and corner, so `make -j N` spreads them over N cores. The worker writes
`results.json` there, and `uctox.timing.liberty` turns it into
`build/views/lib/CORNER/CELL.lib`.

| figure | definition |
|---|---|
| cell_rise, cell_fall | 50% of the input to 50% of the output, for the slowest side state at that table point |
| rise_transition, fall_transition | 20% to 80% of the output, taken from the same side state as the delay |
| rise_power, fall_power | energy from VPWR and VPB over the edge's window, less the leakage over that window, and less the load's C V^2 on the rising output (pJ) |
| capacitance | charge drawn from the input's source over its edge, divided by the swing, at the middle point |
| leakage_power | VPWR and VPB current times the supply, at the operating point of each input vector, solved with gmin at 1 fS, and written as 0 when within 1e-6 nW of zero |
| max_capacitance | the load at which the slower output transition, at the middle input transition, reaches the table's largest input transition (3.0 ns), interpolated between loads, or the largest load if it never gets there; the largest load for a constant output |

ngspice's default gmin of 1 pS across each junction passes more current than the
thick-oxide devices leak. At 1 pS inv_1 showed 10.9 pW with A high at
tt_025C_3v30, and at 1 fS it showed 0.03 pW. `signoff`'s arcs check prints both,
and ours matches the second.

Each worker runs two decks in one folder. The leakage deck holds one copy a
input vector, each held at DC with its own supplies, and solves one operating
point. The transient deck holds only the arc copies. With the leakage copies
riding along in every transient, a21oi_1's eight of them made its tables
several times slower. Split out, every table point of inv_1, nand2_1 and
a21oi_1 at tt_025C_3v30 agreed with the combined deck's within 5e-7 of its
value, their pin capacitances exactly, and their leakage within 0.8% (a21oi_1),
on the build of 2026-12-21. One corner on one core then took 20 s for inv_1,
44 s for nand2_1 and 124 s for a21oi_1.

The Verilog model (`uctox.views.verilog`) reads cell_rise and cell_fall at the middle
point from the Liberty at the typical corner of the cell's supply, and prints
them with the same digits.

## Tie cell

conb_1 has no input, so it has no timing arc, no input capacitance and a single
leakage state. Its worker runs the leakage deck and no transient. The
Liberty gives HI the function 1 and LO the function 0, as the kit's hd conb_1
does, and writes its pg_pins and area as for every other cell. Its one leakage
state is a leakage_power group without a `when`, next to a cell_leakage_power of
the same value. The Verilog model drives the two constants through the same
power check as the logic cells and has no specify block. `size`, `sizing-check`
and `skew` pass over every cell without a timing arc, so conb_1 is never swept
and has no row in the skew bench.

A constant output never switches once the supply is up, so the transition rule
for max_capacitance has nothing to measure. The kit still bounds its tie outputs
(its hd Liberty at tt_025C_1v80 gives conb_1 a max_capacitance of 1.90 pF on HI
and 2.05 pF on LO, and a max_transition of 1 ns). We give HI and LO the largest
load of the tables for the cell's drive, 0.5 pF for conb_1. A block's capacitance
check then has a bound on every tie net, and the bound stays inside what our
tables cover. The only edge that a tie output makes is at power-up, through one
unit device. For comparison, inv_1 pulls up through the same unit pfet and
reaches half the supply in 3.7 ns into 0.5 pF at tt_025C_3v30, which is
negligible next to a supply ramp. The outputs carry no max_transition, like our
logic outputs, and the library's default_max_transition of 3.0 ns applies.
The pair also holds HI low and LO high, which only leakage leaves. It starts
right when LO drives inputs of logic cells. LO on the gate of a lone pfet, or
on a net coupled to VPWR more than to VGND, can start and stay wrong while HI
carries a large load.

Each device of conb_1 has its gate at the opposite rail and both ends at its own
rail, so nothing is across its channel or its junctions, and the g5v0d10v5
models give no gate current. What ngspice reports for the cell is roundoff in
the supply currents, between -1.1e-7 and 2.8e-7 nW at the four corners on a
netlist made from its CDL. The worker therefore writes any leakage within 1e-6 nW
of zero as 0, and fails on a state whose supplies take in more than that. The
smallest real state of inv_1 (A high at tt_025C_3v30, 3.1e-5 nW) lies 30 times
above this resolution.

## Sizing

`make size` is a design step and is never run in CI. `make size CELLS="nand2_2"`
sizes only the cells named (with or without the `uctox_hv__` prefix) and keeps
every other record, and without CELLS every logic cell is sized. A cell whose
drawing reads another's ratio is sized after it: sizing inv_1 sizes the
buffers of its supply again, because their first stage takes inv_1's ratio.
Each cell is recorded as soon as it is solved. A refused spec, a cell that
can't be drawn or a failed sweep stops that cell only, with one line naming
its spec file or the cell, and the command then fails. Whatever the outcome,
the cell is drawn and extracted again at the ratio that the record holds, so
no view in `build/` is left at a swept width. The record of a cell whose spec
is gone is dropped.

For each logic cell it draws
the cell at its spec's starting ratio (the template's 2.6 where the spec gives
none), extracts it with `signoff extract`, and
sweeps the unit pfet width over 25 grid steps (10 nm each) on either side, in one
ngspice session at the typical corner of the cell's supply. The sweep scales
every pfet of the extracted netlist by a parameter, but for a buffer's first
stage, which keeps the ratio recorded for inv_1 and whose pfet is found by its
gate on port A. Areas scale with the width, perimeters grow by twice the added
width, and wiring capacitance stays as extracted. The width of least worst-arc
skew (a tie goes to the lower width) is drawn and extracted again. The loop
ends when the best width has already been drawn. A cycle is settled by the
lower skew, then the lower ratio, and after five rounds the drawn width of
least skew is kept. buf_2 went from 2420 nm at its old ratio of 4.4 down to
1170 nm in five rounds, and its spec now starts at the ratio of its second
sizing, 2.091, where it settled (buf_4 at 2.218).

`views/sizing.yaml` records the ratio (three decimals, which give the width back
on its grid) and the signed worst-arc skew at that width on its own extraction.
The cell model reads this record, so the CDL and the layout carry the same
widths.

`make sizing-check` runs in CI. It sweeps each logic cell three grid steps either
side of its recorded width on the fresh extraction, and fails when the best width
lies more than one step away. It also writes `build/views/sizing.yaml`, which
`signoff`'s rebuilt check holds equal to the committed record.

## Skew bench

`benches/skew_3v3.sp` and `benches/skew_5v.sp` are generated by
`python -m uctox skew` from the specs. Each holds every copy of every logic cell
aimed at its supply (3.3 V or 5 V), at the middle point. For each
arc it takes the slowest side state of each edge, and it prints
`skew_CELL_pct` (the signed (tplh - tphl) over their mean, for the arc of the
largest magnitude), `yield_pct` (the share of cells whose worst arc is under 10%)
and `rise_yield_pct` (the share whose tplh is at most 1.1 tphl on every arc).
`signoff` runs both on its own extraction at every corner. The yield rows of
each bench bind at the typical corner of its supply only (tt_025C_3v30 and
tt_025C_5v00), and each cell's skew is a stretch row.

## Checks of our own

| check | test |
|---|---|
| sizing loop, cycle rule, round limit | `tests/test_sizing.py`, with stand-in sweeps |
| `make size` of some cells keeps the other records, sizes the buffers after inv_1, stops only a refused spec's cell and draws every cell again at its record | `tests/test_user_path.py`, with stand-in sweeps |
| the continuous models of a corner's section, and a kit without the section or without continuous models | `tests/test_user_path.py` |
| agreement of two characterisations, every kind of figure just inside and past both bounds in both orders, and missing or garbled runs | `tests/test_agreement.py` |
| one edge a copy from its own operating point, the ramp's pieces on the straight ramp | `tests/test_char.py` |
| charges of the integrators, of known area and of a steady current, against a hand calculation | `tests/test_char.py`, through ngspice |
| the table rule's hold against load, depth and corner, a corner the template lacks, and the reference's hold | `tests/test_char.py` |
| the table rule against the reference at inv_1's slowest and quickest points, a second simulation | `tests/test_char.py`, through ngspice |
| the study's worst points of each kind, in either order, and a missing or garbled run | `tests/test_study.py` |
| sizing check at one step and just past it, both directions | `tests/test_sizing.py` |
| missing and garbled sizing records | `tests/test_sizing.py`, cases in `tests/cases/sizing/` |
| slowest side state and energy by hand | `tests/test_char.py` |
| every table point of a cell with a side input (a nand2 netlist of our own) | `tests/test_char.py` |
| tie cell leakage against a hand calculation (known leak paths added to its netlist) | `tests/test_char.py` |
| leakage just inside and just past the 1e-6 nW resolution, in both signs | `tests/test_char.py` |
| buf_2 and a21oi_1 at one slew and two loads, on netlists made from their CDL | `tests/test_char.py`, netlists from `tests/netlists.py` |
| tie cell Liberty and Verilog from a results case, and garbled results | `tests/test_liberty.py`, `tests/test_verilog.py`, case in `tests/cases/char/` |
| size, sizing-check and skew pass over cells that are not logic | `tests/test_sizing.py`, `tests/test_skew.py` |
| bench limits just past 10% and 1.1, the worst arc in either order, and the slowest of three side states in each place | `tests/test_skew.py`, through ngspice |
| each supply's bench holds only the cells aimed at it, and a supply without a logic cell fails | `tests/test_skew.py` |
| each skew bench has its two yield rows at its own supply's typical corner, and a `_5v` cell is drawn at its own record, never its twin's | `tests/test_user_path.py` |
| max_capacitance against a second simulation | `tests/test_built_views.py`, with a deck of its own |
| specify delays against the Liberty | `tests/test_built_views.py` and `tests/test_verilog.py` |
| the model of a cell without an output, and a logic cell without its Liberty | `tests/test_verilog.py` |
| the block's netlist and the routed netlist elaborate in Icarus Verilog with the committed and the built models, and a missing or garbled model fails | `tests/test_block_netlist.py` |
| sizing skew against the bench on `signoff`'s extraction, within 2 points | `tests/after_signoff/test_skew_agreement.py`, after `signoff run` |

## Figures of the run of 2026-12-20

`make size` drew inv_1 at the spec's 2.6 (pfet 1.43 um), found its best at
1.52 um, drew that, and found 1.52 um again. The record holds ratio 2.764 and a
skew of 0.03%. `signoff run` gave the bench skew below on its own extraction.

| corner | inv_1 skew (%) | max_capacitance (pF) | pin capacitance (fF) |
|---|---|---|---|
| tt_025C_3v30 | 0.03 | 0.263 | 4.03 |
| ss_100C_3v00 | -7.28 | 0.183 | 3.95 |
| tt_025C_5v00 | -13.27 | 0.330 | 4.18 |
| ss_100C_4v50 | -17.22 | 0.244 | 4.10 |

The cell is balanced for 3.3 V, so it misses its stretch row at both 5 V
corners, as review row 1 expects. The second simulation at tt_025C_3v30 gave a
fall transition of 3.000 ns and a rise transition of 2.79 ns at 0.263 pF.
