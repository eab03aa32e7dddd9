# uctox_hv

uctox_hv is a thick-oxide standard-cell library for SKY130 (sky130A), meant for
the I/O-side logic of a chip at 3.3 V and 5 V. Every cell is drawn with
`sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` at L = 0.5 um
on a 4.07 um row (11 met1 pitches) with a 0.48 um site, `uctox_hv_site`.

Each cell starts from one YAML spec in `specs/` that names its function, its
drive and its target supply. The Python package `uctox` in `src/` joins the
spec with the template (`template/uctox_hv.yaml`) and the rule tables
(`rules/`) into one cell model, and writes every view from it: the CDL
schematic, the layout (GDS through gdstk, then a Magic .mag that keeps the
drawn thick-oxide marker and implant bands as mask hints), and the LEF
abstract. The P/N ratio of each logic cell is a design decision that
`make size` solves on the extracted layout and records in `views/sizing.yaml`,
which the cell model reads. Each logic cell is then characterised with our own
ngspice runs on the netlist that `signoff extract` writes, into one Liberty
file per corner, and its Verilog model takes its specify delays from the
Liberty of its typical corner. `doc/characterisation.md` describes the tables,
the sizing loop and the skew bench.

Everything is built into `build/`, and `make views` copies the views into
`views/` (and the skew bench into `benches/`), which is committed.
`views/paths.md` says how each cell was drawn, and `doc/design_review.rst`
keeps the design review.

Cells built so far:

| cell | function | sites |
|---|---|---|
| `uctox_hv__inv_1` | Y = !A, P/N ratio 2.764 | 3 |
| `uctox_hv__tapvpwrvgnd_1` | ties nwell to VPWR and the substrate to VGND, placed with `tapcell -distance` 28 sites and at both row ends | 2 |

Everything else that the library still lacks is listed in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make` | builds the library views into `build/`, characterisation included |
| `make check` | builds, runs the tests and `make sizing-check`, then `signoff run signoff/uctox_hv.toml`, then the tests that read its figures |
| `make size` | solves each logic cell's P/N ratio and rewrites `views/sizing.yaml` (a design step, never run in CI) |
| `make sizing-check` | sweeps each logic cell around its recorded ratio and fails when the best lies more than one grid step away |
| `make views` | copies `build/views/` over the committed `views/`, and the skew bench into `benches/` |

Both `make` and `make check` set up their own Python environment in `.venv`
from `pyproject.toml` (gdstk, PyYAML and liberty-parser from PyPI). They need
`PDK_ROOT` pointing at the folder that holds sky130A, and Magic, KLayout,
ngspice and `signoff` on the path. `make -j N` runs N characterisation
workers at once, each one ngspice process with one thread.

## Sign-off

The project needs the `signoff` tool, which judges what the build has made
(DRC, abutment, LVS, extraction, LEF, originality, the Verilog and Liberty
against the transistors, the skew bench's rows, and later the routed block).
`signoff/uctox_hv.toml` names the cells, views, corners' Liberty and the skew
bench, and includes the locked limits. Only SIGNOFF PASS is signed off. Until
then, every open item stands in `signoff/pending` with its reason, and a run
ends in SIGNOFF OPEN.

## CI budget

`.ci/run` installs what it uses, draws every cell, characterises the logic
cells, runs `make sizing-check` and `make check`, and prints each stage's time
and `signoff/pending`. CI must end within 60 minutes on a two-core machine,
and we plan for 45. The figures below come from `.ci/run` on a clean clone
under `taskset -c 0,1` with an empty HOME on 2026-12-20, with inv_1 the only
logic cell.

| stage | time |
|---|---|
| install (apt, Python environment) | 28 s |
| draw (CDL, GDS, .mag, LEF) | 5 s |
| characterise (extraction, four corners, Verilog, skew bench) | 45 s |
| sizing-check | 6 s |
| check (tests, `signoff run`, agreement test) | 99 s |
| total | 183 s |
| characterise, nine first-release logic cells (projection below) | about 8 min |

The tests take about 70 s of the check stage, most of it in the full
characterisation of a nand2 netlist in `tests/test_char.py`.

Characterisation of inv_1 runs 196 transients (49 table points at each of four
corners, both edges in each) in four workers. A run of those four workers
alone under `taskset -c 0,1` on 2026-12-20 took 38 s, or 69 s of CPU, which is
about 4.7 s a worker to load the models and 0.26 s a transient. The nine
first-release logic cells hold 15 arc and side-state copies (one for each
inverter and buffer, two for nand2 and nor2, five for a21oi), so at this rate
they need about 2,940 copy transients and 36 model loads, near 930 s of CPU or
8 minutes on two cores.
