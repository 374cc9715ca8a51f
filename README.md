# item-weave

A standard-cell library for SKY130 (`sky130_iw_sc_hd`) and the Python tool that draws it:
`itemweave` turns a hand-written transistor netlist (`cells/*.sp`) into a finished cell
(GDS and Magic `.mag`) that abuts `sky130_fd_sc_hd` cells, with LEF, Verilog and Liberty views.
Pull-ups are `sky130_fd_pr__pfet_01v8_hvt` for low sleep leakage; `--pullup-vt svt` regenerates any
cell with standard-Vt pull-ups (sibling library `sky130_iw_sc_hdsvt`), `--nmos-l` with longer
pull-downs (`sky130_iw_sc_hdlp`).

## Set-up (two commands, on a fresh machine of this kind)

```sh
make lib    # installs what is missing (a venv in .venv), builds every cell and writes the views in lib/
            # (LEF, Verilog, and Liberty at tt/ss/ff from our own ngspice runs: 2460 s of CPU, 21 min on 2 CPUs: make liberty-bench)
make test   # installs what is missing, builds the cells, checks the libraries against the sources, runs every check (CI: .ci/run)
```

Tools are used where they lie on the machine (magic, netgen, klayout, ngspice, openroad, sta, yosys,
iverilog, ORFS in `$FLOW_HOME`) with the kit under `$PDK_ROOT` (default `/opt/pdk`; the kit `$PDK`,
default sky130A, or `itemweave --pdk NAME`: a name that is not a folder under `$PDK_ROOT` with a rule
table `rules/NAME.toml` is refused in one line). `make deps` (the first step of both commands) checks
them all with `scripts/check_tools.sh` and stops with one line naming the first one missing.

What gets installed, and from where:
- **Python packages** (PyPI, into `.venv`): exactly the versions in `requirements.lock`, nothing newer,
  installed with `--no-deps` and proven complete by `pip check`: networkx (imported by the generator; its
  version can change the diffusion order, hence the GDS), and for checking the KLayout Python module,
  pytest and pytest-xdist with their dependencies; setuptools and wheel (Python 3.11's own setuptools)
  build the project itself without fetching anything newer. pip itself is the venv's own, not upgraded.
- **Debian packages** (`.ci/run`, after `apt-get update`): those listed in `.ci/apt-packages.txt`
  (git, make, bash, coreutils, util-linux for `taskset`, time, gawk, bc: what the project and the flow call).
- **Not installable here, checked**: the EDA tools above, the kit and the flow come with a machine of
  this kind; `.ci/run` checks them before the tests and fails with one line naming what is missing.

CI (`.ci/run`) installs the above, then runs `make test` with `HOME` set to a new empty folder.
Nothing is skipped: a test whose tool, kit file or flow is missing fails with one line naming it
(`tests/conftest.py`). Results do not depend on the machine's load: the placer and the router stop
on counts, never on the clock (`tests/test_determinism.py` builds under load and under a jumping clock),
ngspice runs with one thread everywhere, and every run writes into its own folder
(characterization: `build/charlib/runs/p<pid>`, the `make test` leakage stage: `build/runs/test-<pid>`).

## The specification and the unmet list

`docs/references/SPECIFICATION.md` (copied from `../shared` by `make references`) is the whole requirement, one ID
per row (S1.1 ... S12.5). Every ID is named by a target of `targets.toml` (`spec = "S3.4"`), which
decides it one of two ways:
- **a measured figure** with its limit: area, leakage, times, sign-off results, capture results. The
  measuring commands (`make bench`, `make signoff`, `make datasheet`, `make leakage`, `make liberty-bench`)
  write their figures to `reports/figures/*.json`. A target may name the cells it needs (`cells`, or
  every cell of `cells/`): a cell whose netlist is not in `cells/` is *not built*, one missing from a
  view of `lib/` is named with the view, one without a figure is *not measured*; a figure whose command
  does not exist yet is *not built*.
- **presence and pass**: named tests (`tests/FILE.py::FUNCTION`, run by `make test`, where a failure
  fails CI) must be defined, named files (views, corners) must exist.

`make unmet` (`itemweave unmet --write`) turns them into `reports/unmet.md`: one row per item not built
or not met (a row for each missing cell and drive), with the measured value, the limit, the
specification item and the command. No number there is typed by hand; the limits are the
specification's. `make test` checks that `reports/unmet.md` is current and that every ID is named
(`tests/test_spec.py`), and prints the whole list (`UNMET: n of m items` and the rows) at its very end,
pass or fail. `make release` (version bump and tag) refuses, one line per row, while the list holds one.
Cells not built yet carry the names the library will give them (`targets.toml`).

## Sleep leakage and the two model files

The users' hub sleeps with its clock stopped for milliseconds to seconds, so a leakage figure is read
at its steady state: `make leakage` (scripts/leakage.py, itemweave/verify/leakage.py) simulates every
state of every cell (and of its svt and long-L versions, and of the kit's cell of the same function
and drive) on the extracted layout, stops every input, and reads the supply current after holds of
100 ns, 1 ms, 10 ms and 100 ms at tt 25 C and 1 us, 100 us and 10 ms at ff 125 C (one transient, a log
grid of breakpoints; a 4x finer step and gmin 10x lower are run as checks). A state whose output
leaves its level is reported lost, with the hold; one whose current still moves by more than 5 % over
the last hold, not settled. The kit ships its transistor models twice (`libs.tech/combined`,
`libs.tech/ngspice`), and they disagree on picoamperes by up to 1e6x for some geometries and corners
(the Models table of reports/leakage.md, `itemweave/verify/devtable.py`): every figure is simulated
with both and the larger is published. `itemweave/models.py` loads either through a reduced file of the
devices used (0.1 s instead of 4-15 s, identical currents). The Liberty's `leakage_power` per state is
its steady value (the last hold, the larger file) where it is held at every hold and settled, and
otherwise the largest current over the holds at which it is held (the first hold of a static cell can
still carry the write settling, which is not sleep leakage); the datasheet's
Sleep section shows leakage against hold time beside the kit's dfxtp and dlxtp. `make test` runs the
main runs of `make leakage` (without the check runs) as a stage.

## Cells

| cell | function |
|---|---|
| inv_1, inv_2, inv_4 | Y = !A |
| buf_1 | X = A |
| nand2_1, nand3_1, nor2_1 | Y = !(A&B), !(A&B&C), !(A\|B) |
| aoi21_1 | Y = !((A1&A2)\|B1) |
| mux2i_1 | Y = !(S ? A1 : A0) |
| dlxtp_1 | transmission-gate D latch, transparent while GATE = 1 |
| detsff_1, detsff_2 | dual-edge static flip-flop with signal feed-through (the DETSFF paper, 17 T in SKY130) |
| tdetff_1, tdetff_2 | transmission-gate dual-edge flip-flop with PMOS keepers (the T-DETFF paper, 18 T; tdetff_1 at L 0.18 for low leakage) |
| sdetsff_1, sdetsff_2 | static DETSFF: detsff with a clocked feedback inverter on each master, every node held with the clock stopped (24 T, L 0.18) |
| stdetff_1, stdetff_2 | static T-DETFF: tdetff with a clocked pull-down keeper on each storage node, every node held with the clock stopped (22 T, L 0.18) |

Each netlist's header states its function (`* @function ...` / `* @seq ...`) and, for the flops, every
assumption made reconstructing the papers' circuits. Area and generation time beside the kit's cells:
`reports/area.md` (`make bench`).

## How a cell is made

`itemweave build cells/NAME.sp` -> `build/gds/NAME.gds`, `build/mag/NAME.mag`:
1. **netlist** (`itemweave/netlist.py`): SPICE reader and the library's device rules; errors are one line `FILE:LINE: problem`.
2. **fold and place** (`itemweave/place.py`): fingers no wider than the row allows; diffusion order from
   Euler trails of the P and N diffusion graphs (networkx), gates aligned in poly columns; cost (breaks, columns, density).
3. **draw** (`itemweave/draw.py`): one li1 column per position (pitch li.1 + li.3), diffusion, poly, contacts,
   all numbers from the rule table.
4. **route** (`itemweave/route.py`): li1 and met1 maze router (negotiated congestion), nothing above met1,
   every signal pin keeps a free mcon spot for the block router; when a cell does not route, the most
   crossed column boundary is widened. When six widenings do not suffice, the cell is placed again in
   two halves (a seeded Kernighan-Lin bisection of its devices, each half ordered for the least density,
   usually a diffusion break where they meet), nodes that diffusion already joins are not routed again,
   and the narrowest of these that routes is kept (the narrowest attempt is tried next, each failure
   widened again). sdetsff_1, sdetsff_2 and stdetff_2 are placed this way; every other cell
   of `cells/` routes before that step.
5. **write** (`itemweave/writers/`): GDSII and Magic `.mag` from the same core objects (atomic writes).

Views: `itemweave views` writes the LEF (from the drawn shapes) and the Verilog models (with specify
blocks); `itemweave liberty` characterizes every cell with ngspice on its Magic R+C extraction at
tt 25 C 1.80 V, ss 100 C 1.60 V and ff -40 C 1.95 V (7x7 NLDM on the kit's indices, internal power,
setup/hold and min pulse width, leakage per state after the sleep holds with both model files: see above)
-> `lib/*.lib`. Method, benchmark, the
validation on the kit's inv_1 / dfxtp_1 and the off-grid check: `reports/characterization.md`.
`itemweave liberty` also writes `lib/sky130_iw_sc_hd.charkeys`: per job (cell, corner, part) the hash of
everything its numbers depend on, split into named parts - the project's (GDS, extraction scripts,
characterization sources - Python without its comments, so comment edits do not count -, cell/corner, indices) and the machine's (Magic with the kit's tech file, the
models by content, the ngspice version) - and the hash of each .lib. A full characterization is about an
hour of CPU, so `make test` checks the committed libraries without redoing it (`itemweave liberty --check`,
`itemweave/charlib/regen.py`): every key recomputed from the sources and every file hash (exact), and
every job re-simulated on a sample of its indices (the first load bench at the first three slews of the
delay tables, 2 of 9 setup/hold points, the first pulse width, pin powers and all leakage states), each
number within 0.1 % (or 1e-5 of the unit; setup/hold within the 2 ps of their search) of the committed
table. A project part that differs fails the check (run `make lib`); if only the machine's parts differ
(another ngspice, kit or Magic than the library was written with) the check re-characterizes everything
and compares every number instead of the sample, which takes about 30 min more on 2 cores. `make liberty-regen`
re-characterizes everything and compares every number the same way.

Checked against code that did not write them (Specification S8.11): `itemweave/verify/libbench.py` measures
every cell again at tt and ss with its own Liberty reader, decks, stimulus and `meas` (nothing of
`itemweave.charlib`): a small and a mid-table point of every table, every arc at its worst sensitizing
vector, both clock edges, setup / hold / pulse width by pass-fail runs at the Liberty value +- a margin,
every leakage state; `make test` runs it and catches a damaged copy of every kind (`make libbench` writes
its table into reports/characterization.md). `itemweave/verify/crosscheck.py` compares every figure of the
committed reports with a second measurement already committed: the datasheet's CLK-to-Q, setup, hold and
power with the Liberty at the bench's slew and load, the leakage report's states with the Liberty's, areas
with the LEF SIZE and the GDS boundary, the block's slack with a separate OpenSTA run.
Arcs with side inputs are written at their worst sensitizing vector; a dual-edge flop is two `ff` groups
(one per clock edge) with Q = (CLK&IQ1)|(!CLK&IQ2), which yosys's `dfflibmap` never takes for a one-edge
flop (reports/characterization.md, "Dual-edge flip-flops in Liberty").

## Layout of the repository

| where | what |
|---|---|
| `rules/sky130A.toml` | the rule table: layer map, every design rule used (kit rule IDs, value in nm, source) and the cell template (row, site, rails, well/implant edges, tracks) |
| `scripts/read_kit_template.py` | reads the template from `sky130_fd_sc_hd__inv_1` in the kit into the table (`make template`); `--check` compares |
| `itemweave/geometry.py` | geometry core: rectangles and rectilinear polygons in integer nm on the 5 nm grid, labels, pins, cells, a small region algebra |
| `itemweave/rules.py`, `frame.py` | rule table reader; the empty N-site frame every cell is drawn in |
| `itemweave/netlist.py`, `place.py`, `draw.py`, `route.py`, `build.py`, `variants.py` | the generator stages above; svt / long-L variants |
| `itemweave/writers/` | GDSII and `.mag` writers |
| `itemweave/views/` | function headers, LEF and Verilog writers |
| `itemweave/charlib/` | characterization with ngspice and the Liberty writer |
| `itemweave/verify/` | checks: contexts beside kit cells, Magic and KLayout DRC, extraction and LVS, post-layout simulation against the Verilog model, kit XOR, damaged copies, leakage, the independent Liberty bench (`libbench.py`), the cross-check of the reported figures (`crosscheck.py`) |
| `cells/` | hand-written netlists, the LVS schematics |
| `lib/` | committed views: LEF, Verilog, Liberty at three corners, the characterization's input keys |
| `flow/block/` | a block of every cell through OpenROAD-flow-scripts (sky130hd) |
| `bench/detff/` | schematic benches of the dual-edge flops |
| `reports/` | short measured reports, each with the command that made it; `reports/figures/*.json` the figures the targets are checked against; `reports/unmet.md` the items of the specification not built or not met |
| `targets.toml`, `itemweave/targets.py` | every item of the specification named by a target (a figure and its limit, or a presence check); the unmet list and `make release` |
| `requirements.lock`, `.ci/apt-packages.txt`, `scripts/check_tools.sh` | what the venv and CI install, and the check of what comes with the machine |
| `docs/references/` | the reference papers, copied unchanged by `make references` from `../shared/seeds` with their index (`INDEX.md`: each paper's title, the name it is cited by and its sections and tables); they are cited by title and section or table, never by file name |
| `docs/references/SPECIFICATION.md` | the specification, copied unchanged by `make references` from `../shared` |
| `tests/cases/` | test inputs the project writes; `tests/fixtures/` files taken from elsewhere |

Build output goes to `build/` and is never committed.

## Commands

```sh
.venv/bin/itemweave --help
.venv/bin/itemweave build cells                         # every cell -> build/gds, build/mag
.venv/bin/itemweave build cells/sky130_iw_sc_hd__nand2_1.sp --pullup-vt svt
.venv/bin/itemweave build cells/sky130_iw_sc_hd__nand2_1.sp --nmos-l 250 --long-l stack
.venv/bin/itemweave signoff cells                       # DRC (both decks, tap sandwich + 2-row array), LVS,
                                                        # post-layout sim vs model at tt and ss, kit XOR
.venv/bin/itemweave views                               # lib/*.lef, lib/*.v
.venv/bin/itemweave frame 1 2 4                         # empty frames (tests)
.venv/bin/itemweave rules li.3 m1.2                     # look up rules
make liberty      # characterization -> lib/*.lib, lib/*.charkeys, the benchmark in reports/characterization.md
make liberty-check      # is lib/ current? provenance keys + sampled re-simulation (a make test stage)
make libbench     # the committed Liberty against the independent bench -> reports/characterization.md
make liberty-regen      # full re-characterization into build/, every number compared with lib/
make characterize-kit   # the same code on the kit's inv_1 / dfxtp_1, against the kit's Liberty
make leakage      # sleep leakage, both model files -> reports/leakage.md, reports/figures/leakage.json
make datasheet    # the dual-edge flops' datasheet -> reports/datasheet_detff.md, reports/figures/datasheet_detff.json
make bench        # generation time and area -> reports/area.md, reports/figures/area.json
make unmet        # the figures not yet met -> reports/unmet.md (targets.toml against reports/figures/)
make release      # bump the version and tag; refused while reports/unmet.md holds a row
make liberty-bench  # characterization time on 2 CPUs, cold cache (taskset -c 0,1) -> lib/, the figure
make block-bench  # the block flow on 2 CPUs -> reports/figures/block.json
make fuzz         # random gates through generator and sign-off (SEEDS=100)
make signoff      # all sign-off checks -> reports/signoff.md
make block        # the OpenROAD block; make block-check -> reports/block.md
make template     # re-read the kit template into the rule table
make references   # copy the reference papers (and regenerate their index) and the specification
```
