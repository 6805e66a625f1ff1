# node-bridge

A Python generator of CML/CMOS level-converter slices for the IHP SG13G2
kit (`$PDK_ROOT/ihp-sg13g2`): 7.56 um slices (two 3.78 um rows) for columns
of converters beside a driver column, with the bias off in standby.  Each
cell goes from the spec files through its drawing with the kit's `SG13_dev`
PCells, the kit's DRC and LVS, klayout-pex extraction, post-layout ngspice
at the typical and slow corners, an independent second bench, and its views
(LEF, Verilog with specify, datasheet); the CMOS-output cell also gets its
Liberty files from the project's own ngspice runs, an OpenSTA run beside the
kit's standard cells and a side-by-side with the kit's sg13g2_inv_1 and
sg13g2_buf_1.  Then one slice of the cells, abutted, is signed off and
simulated with its own bias, asleep and awake, and a routed block (a
converter column of four slices beside a driver column of the kit's
standard cells) goes through OpenROAD-flow-scripts, the kit's DRC and LVS
on its merged GDS, and OpenSTA at the typical and slow corners.  Every cell
is XORed against the kit's standard cells.  Every step is a gate.

## Two commands (on a fresh machine of the project's `chip` kind)

    make cells     # build every cell, the slice and the routed block through all sign-off gates (a job of it installs klayout-pex's venv)
    make test      # build, then the test suite, then the unmet list

CI runs `bash .ci/run`, which installs what the project uses (Debian packages
after `apt-get update`, pytest and pytest-xdist, the klayout-pex venv) and then runs `make test`.
It needs the chip image's tools on PATH (ngspice, xschem, klayout, openroad,
yosys, sta) and OpenROAD-flow-scripts with the platform ihp-sg13g2 at
`$FLOW_HOME`; a missing one stops CI.
`make corners` adds the corners beyond typical and slow; `make unmet` prints
the unmet list: each entry of the mission's checklist (`checklist.toml`) not
built yet, each built entry whose gate did not run or pass, each failed gate
and unmet figure of the build, and the listed misses.

## The build as one graph of jobs

`make cells` runs `python -m nodebridge.build -j $(nproc)`: the whole build
is one graph of jobs (`nodebridge/build.py`, function `graph`, written out in
its module doc), run by a Python executor (`nodebridge/graph.py`) over a fixed
number of slots, the machine's cores by default (`-j N` sets it).  A job is
one unit of work with the jobs whose outputs it reads: a cell's drawing, its
netlists, DRC and LVS of each top, its extraction, each (level, corner,
bench) simulation, its verdict, the Liberty characterisation, re-simulation,
OpenSTA and kit side-by-side per corner, the pin-capacitance benches and
their second bench per corner, the views, the function check, the XOR, the
picture; then the slice's jobs (drawing, DRC, LVS, one bench job per level
and corner, verdict, the tap cell's views, report) and the routed block's
(flow, picture).  Jobs of different cells run at the same time whenever
their inputs exist; each job writes only into its own run folder, each
ngspice run keeps one thread.  A free slot goes to the ready job that starts
the longest chain of estimated work (`build.COST`, from a timing table of this
machine kind; an estimate orders jobs, it limits nothing).

Why a Python executor and not a Makefile with `make -j`: the jobs hand each
other Python objects (a drawn cell, a bench's figures, a driver cell's netlist
paths) and are calls of the project's stage functions; as make targets each
would be a process that loads the spec, the kit's PCell library and the
earlier jobs' results again.  One slot pool in one process also lets a search
run its points side by side (`graph.points`) on the same slots as every other
job: a job that waits for its points gives its own slot back.

Searches run their points in rounds of a fixed count, the points of a
round side by side.  The max-rate searches of the main benches
(`bench_cml.max_rate_search`) run a grid of three points between the bounds,
then one point a round in the bracket: the rates a bisection of as many
halvings visits, so the same rate where the swing falls with the rate (11 runs
for 1 to 256 Gb/s in ten halvings, 9 for cmos2cml_x1's 4 to 64 Gb/s in eight
and cml2cmos_x1's 4 to 16 Gb/s in eight, the grid of 1 to 256 Gb/s in ten).  A
bound is run only where the last bracket ends on it; a bracket between two run
points has a pass below it and a fail above it already.  Each bench runs its
transient, its operating points and its search side by side.  cmos2cml_x1's
second bench runs its octave grid, then its three fine rates; the CML second
bench its rate list in eight decks side by side; the Liberty table points, the
pin-capacitance pins and the kit cells' benches run side by side.  One point a
round after the grid, not three: the build's slots are full from its start to
its last minutes, and eight ngspice runs at once each took 1.55 times as long
as one alone on this machine kind (a Liberty point of cml2cmos_x1: 5.5 s alone,
6.5 to 9.5 s with eight, 5.8 s with four; 2026-12-18), so every extra point
lengthens the build.

A job that fails (a gate it wrote failed) or cannot run (it raised, or an
input file is missing or empty) fails every job that needs it: each is
reported `not run: <job> failed` and stands in its cell's results.json as a
failed gate `job:<step>`; the build exits 1 (3 when a job could not run).
Progress: one line per finished job, `[k/N] <cell> <job> <seconds> PASS|FAIL`;
at the end the table of wall time per stage and per cell, also written to
`build/timing.md` (CI prints it).

Wall time on this machine kind (8 cores), a clean clone of 494f3f9 with an
empty HOME, `HOME=$(mktemp -d) CI=true bash .ci/run`, 2026-12-18: 1033 s in
all (131 CPU-minutes of user time); `make cells` 692 s (144 jobs,
klayout-pex's venv installed by one of them in 33 s), the test suite 330 s
(1433 passed).
The longest chains were cml2cmos_x1's and cmos2cml_x1's post-layout
benches (sim jobs to 657 s) and the routed block's flow (354 s).

## Pipeline (run folders under `build/<cell>/`, `build/slice/`, `build/block/`)

| stage | module | reports |
|---|---|---|
| graph | `nodebridge/build.py` (the graph, `main`), `graph.py` (the executor), `cell_jobs.py` and `slice_jobs.py` (the job bodies) | progress lines, `build/timing.md` |
| spec check | `nodebridge/spec.py` | bad input: error naming file and key, exit 2, nothing written |
| 01 drawing | `nodebridge/cells/*.py`, `draw.py`, `array.py`; the layout rule values of every drawer in one table, `rules.py` (rule name, value, section of the SG13G2 Layout Rules; tests/test_rules.py compares it with the kit's DRC deck) | `<cell>.gds`, `<cell>_array.gds` (3 slices x 2 cells, tap cells at the ends); the array's rail gate |
| 01 netlists | `nodebridge/schematic.py` (xschem, hand-drawn `cells/<cell>/<cell>.sch`) | `01_netlist/` |
| 02 DRC | `nodebridge/drc.py` (kit `run_drc.py --no_density`, main and extra rules) | `02_drc/<top>/` |
| 03 LVS | `nodebridge/lvs.py` (kit `run_lvs.py`; verdict read from the log) | `03_lvs/<top>/` |
| 04 extraction | `nodebridge/pex.py` (klayout-pex 2.5D: RC mode in a cell without an npn13G2, coupling capacitance only in an HBT cell, whose layer the RC mode cannot model) | `04_pex/` |
| 05 bench | `nodebridge/kinds.py` by cell kind: `bench_cml.py` (CML and ECL stages, `benches/cml_stage.sp`), `bench_bias.py` (`benches/bias.sp`), `bench_c2c.py` (the converter, driven by ecl_buf_x1); shared ngspice helpers `sim.py`, shared verdict `verdict.py` | `05_sim/<corner>[_schematic]/` |
| 06 second bench | `crosscheck.py` (`benches/crosscheck.sp`), `xcheck_bias.py` (`benches/xcheck_bias.sp`), `xcheck_c2c.py` | `06_xcheck/<corner>[_schematic]/` |
| 07 timing views (CMOS output) | `nodebridge/timing_views.py`: `charz.py` + `liberty.py` (Liberty per CI corner from the extracted netlist), `xcheck_lib.py` (independent re-simulation of the tables), `sta.py` (OpenSTA with the kit's library, SDC from `spec/timing.toml`), `kitcells.py` + `libparse.py` (the kit's cells from their Liberty and from the same bench) | `07_liberty/`, `07_libxcheck/`, `07_sta/<corner>/`, `07_kit/`, `07_views/liberty/` |
| 07 views | `nodebridge/views.py`; `funcheck.py` (the converter's levels against its Verilog model under Icarus Verilog) | `07_views/` (LEF, Verilog, datasheet, `results.json`), `07_function/` |
| 08 kit XOR | `nodebridge/kitxor.py` (Activ, GatPoly, Metal1 against every cell of the kit's standard-cell GDS, eight orientations) | `08_kitxor/` |
| 07 pin-only Liberty (no arcs) | `nodebridge/timing_views.pins_corner` and `pincapx_corner`: `pinlib.py` (pins, directions, the capacitance of the pins the CMOS side drives, from the extracted netlist), `xcheck_pincap.py` (second bench) | `07_pincap/`, `07_pincapx/`, `07_views/liberty/` |
| pictures | `nodebridge/pictures.py` (KLayout `LayoutView`, the kit's layer table) | `build/<cell>/<cell>.png`, `build/slice/*.png`, `build/block/block.png` |
| slice | `slice_jobs.py`, `bench_slice.py`, `standby.py` | `build/slice/`: drawing, rail gate, DRC, LVS, slice bench, standby gate, `07_views/slice.md` |
| routed block | `slice_jobs.block_flow_job`: `block_flow.py` (inputs check, `config.mk`, the column's fixed placement, the grid, OpenROAD-flow-scripts), `block_signoff.py` (kit DRC and LVS of the merged GDS), `block_sta.py` (OpenSTA with the flow's SPEF) | `build/block/`: `01_orfs/`, `01_signoff/`, `02_drc/`, `03_lvs/`, `04_sta/<corner>/`, `results.json`, `block.png` |

A bench waits for its driver's or load's netlist of the same level
(`kinds.DRIVER`: ecl_buf_x1 and cml_bias_sleep on cml_buf_x1, cml2cmos_x1 on
ecl_buf_x1, cmos2cml_x1 loaded by cml_buf_x1), the slice for its cells'
netlists and extractions, the routed block for the slice cells' drawings and
netlists (it reads their GDS and hand-drawn netlists and the committed LEF and
Liberty files, whose equality with the regenerated ones the views jobs gate).  A cell is a description
(`cells/<cell>/cell.toml`, with its list of `checks`), a hand-drawn
schematic, a drawing function and its views.

The solver placer (z3) and track router (CP-SAT) are not built yet: every
cell uses a fixed placement derived from the spec.  They stand on the unmet
list with everything else not yet built (`checklist.toml`, `make unmet`).

## Pictures

`make cells` writes a KLayout picture (PNG, the kit's layer table) of every
cell into `build/<cell>/<cell>.png`, of one slice and of the column of
slices into `build/slice/slice_row.png` and `build/slice/slice_column.png`
(the tap cell: `build/slice/slice_tap.png`), and of the routed block into
`build/block/block.png`.  They are not committed; each datasheet names its
cell's picture.  A picture that cannot be made fails its gate
(`picture:<top>`).

## Spec files

- `spec/slice.toml`: slice geometry; rails (VSS Metal1 at y = 0, VCC the CML
  supply Metal1 at y = 7.56 um, VDD the CMOS supply a Metal3 rail along the
  middle, since an npn13G2 leaves no room for a Metal1 rail inside the slice),
  the Metal3 bias (VBN) and sleep (SLEEP) tracks, Metal2 pin columns, edge
  keep-outs (pSD, NWell, TRANS, N+Activ, ThickGateOx, SalBlock), tap policy.
  Every cell draws every rail and track across its full width.
- `spec/supply.toml`: supplies, limits (each citing its document and
  section), tail current and swing with their tolerances, the bias's
  tolerance, the standby limit, the corners.
- `spec/bounds.toml`: sizing bounds (thick-oxide gate lengths at their rated
  minimums).
- `spec/block.toml`: the routed block: slices, floorplan, grid, its SDC
  (clock, delays, the CML chain's budgets, derates, limits), the slack
  limits and the corner-RC pairs, each with its reason.
- `spec/timing.toml`: the Liberty indices (input transition x output load),
  the comparison point with the kit's cells (50 ps, 5 fF), and the OpenSTA
  setup (clock, input and output delays, load, derates, limits, the library
  pair of each CI corner), each value with its reasoning.

## Cells

| cell | what |
|---|---|
| `cml_buf_x1` | npn13G2 pair (Nx=1), rppd loads (0.5 x 1.2 um), sg13_hv_nmos tail (24/0.6 um, 6 fingers) on `VBN` |
| `ecl_buf_x1` | the same pair and tail plus an npn13G2 emitter follower on each output, sg13_hv_nmos follower sources (6/0.6 um, 1/4 of the tail) on `VBN` |
| `cml_bias_sleep` | the slice's tail reference: rppd resistor (2 x 9.75 um; 19 um left the fast corner's tail at 544 uA once the cell was extracted with its wire resistance) from VCC through a thick-oxide pmos switch into a thick-oxide diode (1/4 of a tail) whose node is `VBN`; `SLEEP` low turns the switch off (a weak pull-up and a level-shifting nmos on VCC, no static current asleep) and a pull-down holds VBN at VSS |
| `cml2cmos_x1` | CML/ECL-to-CMOS converter: a thick-oxide nmos pair (sg13_hv_nmos 10/0.6 um) taking ecl_buf_x1's outputs, a thick-oxide tail (36/0.6 um) on `VBN`, a thin-oxide pmos mirror on VDD, a thin-oxide inverter to `Y`; `SLEEP` low turns the tail off and a thin-oxide pmos pulls the mirror output up, so `Y` is LOW in standby; its own NWell tied to VDD |
| `cmos2cml_x1` | CMOS-to-CML converter: a thin-oxide nmos pair (A and its complement from a thin-oxide inverter on VDD) on a thick-oxide tail on `VBN`, thick-oxide nmos cascodes into rppd loads on VCC; the cascodes' gate is VCC awake and VSS asleep, so no thin-oxide node can rise with the bias or a supply off.  Outputs `Y`, `YN` at CML levels into one cml_buf_x1; in standby both sit at VCC (no differential) |
| `slice_tap` | slice-end tap cell (ntap1 to VCC, ptap1 to VSS), every rail and track passing through; its LEF and Verilog come from the slice stage |

Figures from `python -m nodebridge.build` (`make cells`) on 2026-12-18,
post-layout, typical / slow corner (each cell's `datasheet.md` lists every
figure with its run, schematic-level columns beside them):

| figure | cml_buf_x1 | ecl_buf_x1 | cml_bias_sleep |
|---|---|---|---|
| size (um) | 20.16 x 7.56 | 36.00 x 7.56 | 15.84 x 7.56 |
| least swing (limit 157.7 mV) | 305.4 / 321.9 mV | 304.5 / 321.2 mV | 291.6 / 222.3 mV (a cml_buf_x1 on its own bias) |
| tail current | 408.6 / 400.4 uA (ideal 400 uA reference) | 408.6 / 400.4 uA | 390.2 / 276.4 uA |
| delay, output rising / falling | 5.29 / 5.26 ps, 6.78 / 6.75 ps | 10.85 / 11.23 ps, 13.72 / 14.14 ps | wake-up 2.02 / 3.11 ns, turn-off 6.81 / 11.22 ns |
| max rate (alternating bits, swing above 157.7 mV) | 89.1 / 70.9 Gb/s | 47.3 / 40.6 Gb/s | - |
| standby current, VCC / VDD | 0.23 pA / 0, 0.22 nA / 0 | 0.36 pA / 0, 0.42 nA / 0 | 0.98 pA / 0, 0.61 nA / 0 (with one cml_buf_x1 and its load) |

(cml_bias_sleep has no HBT and is now extracted in RC mode; its figures in
its datasheet are from that extraction.)

cml2cmos_x1, post-layout (RC extraction), typical / slow, from the same run
(`cells/cml2cmos_x1/datasheet.md`; its Liberty files
`cells/cml2cmos_x1/cml2cmos_x1_typical.lib` and `_slow.lib`):

| figure | cml2cmos_x1 |
|---|---|
| size (um) | 19.20 x 7.56 (145.15 um2) |
| delay, Y rising / falling (bench, driven by ecl_buf_x1, 5 fF) | 130.4 / 185.4 ps, 233.3 / 242.1 ps |
| delay, Y rising / falling (Liberty, 50 ps, 5 fF) | 127.3 / 151.2 ps, 217.3 / 223.0 ps |
| output transition, rise / fall (20-80 %) | 57.8 / 49.1 ps, 77.6 / 62.7 ps |
| static current from VDD, A=1 / A=0 (none from VCC) | 245.8 / 235.0 uA, 102.5 / 111.8 uA |
| standby current (VCC + VDD, Y LOW) | 0.12 nA, 0.85 nA |
| max rate (Y below 10 % and above 90 % of VDD) | 5.5 Gb/s, 5.2 Gb/s |
| OpenSTA: delay through the cell, setup slack at 800 ps | 144.9 ps, 266.4 ps; 216.6 ps, 83.1 ps |

Beside the kit's cells at 50 ps and 5 fF, typical (kit Liberty at 25 C): the
kit's sg13g2_inv_1 is 5.44 um2 and 41.5 / 39.0 ps, sg13g2_buf_1 7.26 um2 and
74.9 / 75.9 ps; cml2cmos_x1 is 145.15 um2, 127.3 / 151.2 ps and draws 0.29 mW
while awake (a current-mode front end).  The full table, from the kit's
Liberty and from the same ngspice bench on the kit's schematic netlists, is
in the datasheet.

cmos2cml_x1, post-layout (RC extraction), typical / slow, from
`python -m nodebridge.build` on 2026-12-18 (`cells/cmos2cml_x1/datasheet.md`;
its pin-only Liberty `cells/cmos2cml_x1/cmos2cml_x1_typical.lib` and `_slow.lib`):

| figure | cmos2cml_x1 |
|---|---|
| size (um) | 34.56 x 7.56 (261.27 um2) |
| least differential swing at the load's inputs (one cml_buf_x1; 300 mV +- 15 %) | 289.4 / 277.3 mV |
| delay, A rising / falling (A at 50 % of VDD to the differential zero crossing, 50 ps input) | 77.6 / 66.5 ps, 98.9 / 89.1 ps |
| max rate (alternating bits, swing above 157.7 mV) | 18.6 / 11.8 Gb/s |
| current from VCC awake (VDD: leakage only, 0.3 / 1.8 nA) | 427 / 380 uA |
| tail current (spec 400 uA +- 5 %: NOT met, on the unmet list) | 353.1 / 313.8 uA |
| standby current (VCC + VDD, Y = YN = VCC) | 0.32 / 3.09 nA |
| greatest thin- / thick-oxide terminal-pair voltage, any state | 1.306 / 2.291 V, 1.163 / 2.103 V |
| input capacitance of A, SLEEP (its Liberty) | 36.1 / 35.4 fF, 10.7 / 9.9 fF |

The slice `slice_tap | cml_bias_sleep | cmos2cml_x1 | cml_buf_x1 | ecl_buf_x1 | cml2cmos_x1 | slice_tap`
is 132.48 x 7.56 um; in a column of three (every other slice mirrored), kit
DRC is clean and kit LVS matches a positional reference.  With its own bias
and a CMOS input A, its least swing over the three CML cells is 290.8 /
211.5 mV, its CMOS output Y follows A (1.194 V / 1.0 mV at typical) and it
draws 1.51 mA from VCC and 0.25 mA from VDD awake (typical); asleep it draws
0.33 nA / 2.23 nA from all supplies (limit 1.0 uA, at both corners), with
cmos2cml_x1's outputs at VCC and Y LOW (same run).

## The routed block

`block/nb_block.v` (by hand): four slices beside a driver column of the
kit's standard cells: per slice a launch flip-flop (sg13g2_dfrbp_2, for the
36 fF of cmos2cml_x1.A) into cmos2cml_x1, a capture flip-flop after
cml2cmos_x1, and a sleep flip-flop with one buffer per slice driving the
SLEEP tracks; one clock.  `make cells` builds it last (`build/block/`):

- OpenROAD-flow-scripts, platform ihp-sg13g2 as installed, with the
  project's LEF (its own site `nb_slice`, 0.48 x 7.56 um), its Liberty for
  typical and slow (pin-only files for the cells without arcs) and its GDS
  for the merge (run-time copies whose PCell sub-cells are renamed per
  cell, so that the merge keeps each cell's own).  The project places the
  converter column (fixed, every other slice mirrored) and draws its power
  straps (Metal4 over the tap cells, Metal5 across); OpenROAD places, clock-
  tree-synthesises and routes the driver column and every signal net to the
  cells' Metal2 pin columns.
- Sign-off on the merged GDS with the kit's decks, not the flow's: kit
  `run_drc.py --no_density` (main and extra rules) and kit `run_lvs.py`
  (deep) against OpenROAD's `write_cdl -include_fillers` with the cells'
  hand-drawn netlists.  The flow's own `make lvs` does nothing on this
  platform (it prints "LVS not supported on this platform" and exits 0),
  and its `make drc` deck has no NWell or pSD rules.
- OpenSTA at typical and slow with the flow's OpenRCX SPEF; SDC, derates,
  limits and corner-RC pairs from `spec/block.toml`.  The platform's
  extraction rules hold one RC corner, so both Liberty corners are timed
  with it (on the unmet list).  The CML chain has no arcs: a path into
  cmos2cml_x1.A and one through cml2cmos_x1 are timed against the chain's
  budgets, and a test checks that the budget covers the cells' post-layout
  delays.  The block runs at 1600 ps, half the word clock: at 800 ps the
  launch-to-capture loopback through the whole slice failed setup by 153 ps
  at the slow corner (on the unmet list).

Its figures, from `python -m nodebridge.build` on 2026-12-18: die 192.48 x
45.36 um (core 182.88 x 30.24 um), 135 instances (20 project cells and 8
taps, 9 flip-flops, 19 buffers and 1 inverter, 78 fill cells); kit DRC
clean, kit LVS match; worst setup / hold slack 331.3 / 342.2 ps at typical
and 74.7 / 308.1 ps at slow; 5.4 min on this machine (route 3.0, DRC 1.2).

## Decisions written down

- Rails: the slice's Metal1 rails carry VSS (bottom) and the CML supply VCC
  (top, 2.10 V typical); the CMOS supply VDD (1.2 V) is a Metal3 rail along
  the middle.  A column mirrors every other slice (MX), so neighbours share
  their edge rail.  Every cell draws every rail and track through (a port of
  the cell, listed as `passthrough` where it reaches no device).
- The kit's LVS deck purges nets that reach no device, so LVS cannot see a
  pass-through rail or track cut in one cell.  The array gate `rails:<top>`
  extracts the drawn metal and asks for one net per rail and track in each
  slice, none joined to another; LVS of the arrays still joins the used nets
  positionally.
- The CML cells' current sources and the whole bias cell are thick oxide
  (sg13_hv_nmos/pmos, rated 3.3 V, SG13G2 Process Specification, sections
  2.4 and 2.5).  Asleep, a tail's drain floats to the CML supply less a
  leaking vBE (1.5 to 1.75 V over the corners), above the thin-oxide 1.65 V;
  an npn13G2 cascode on the CMOS supply would hold it lower but saturates
  when the pair is driven at ECL levels.  In the bias cell the switch's gate
  and drain swing over the whole CML supply.
- The CML supply went from 2.00 to 2.10 V typical (1.89 V slow): an
  ecl_buf_x1 driven at ECL levels had its tail 40 mV below saturation at the
  slow corner; now it has 46 mV inside it (`headroom_V`).
- Finding that stays on the unmet list: an ecl_buf_x1 loaded by an
  identical stage puts about two vBE (1.67 V typical, 1.50 V slow) across
  the load's off pair transistor, above BVCEO (1.4 V), whatever the supply.
  The VCE gate judges the driver, the DUT and the load's followers; the
  load's pair VCE is reported and listed as an unmet figure.
- cml2cmos_x1's input pair is thick oxide.  Asleep, an ecl_buf_x1's
  outputs float up to about 1.9 V (the bias is off), and with the CMOS
  supply off the pair's drains sit at 0 V: a thin-oxide gate there would see
  more than 1.65 V.  With the thick-oxide pair (threshold about 0.7 V) at ECL
  input levels the tail is out of saturation and the mirror node is slow: the
  cell misses the issue's aim (well below the textbook form's 73/80 ps) and
  stands on the unmet list (`found:c2c_delay`) with the alternatives tried.
- cmos2cml_x1's pair is thin oxide (its gates swing only to the CMOS
  supply; a thick-oxide pair left the tail no headroom) and its cascodes are
  thick-oxide nmos, not npn13G2: an npn13G2 cascode's emitter must stay
  above VCC - 1.40 V (BVCEO) and below 1.65 V (the thin-oxide pair under
  it), and with the bias and the CMOS supply off nothing holds it there
  without a static current (schematic level: VCE 1.60 V with VDD off).  The
  cascodes' gate is VCC awake and VSS asleep.  Its tail runs at 0.3-0.45 V
  of drain voltage: the tail current misses the spec's 400 uA +- 5 % (a
  tolerance reasoned for CML stages, whose tail drain sits at 1.0-1.4 V) and
  leaves saturation at the slow corner.  Those two figures are printed on
  the unmet list (`found:c2l_tail`), not gated; the swing at the next input,
  which the sim gate judges, stays within 15 %.
- Liberty arcs: only cml2cmos_x1 has them (its output crosses the CMOS
  thresholds).  cmos2cml_x1, cml_buf_x1, ecl_buf_x1 (current-mode outputs),
  cml_bias_sleep (an analog bias line) and slice_tap (no logic) have
  pin-only Liberty files: pins, directions and the capacitance of the pins
  the CMOS side drives (cmos2cml_x1 A and SLEEP, cml_bias_sleep SLEEP), so
  that a flow can place them and time the gates that drive them.  The unmet
  list says so (`liberty:arcs`).
- The converter's Liberty is characterised at the spec's corners (27 C and
  125 C), not at the kit library's 25 C, so that it describes the cell the
  benches judge; its library is named as its file (`cml2cmos_x1_typical`),
  its operating conditions by process, voltage and temperature.  Its awake
  bias current is written as the leakage power of the awake states (a
  current-mode front end draws it in both states).
- OpenSTA's capacitance limit (`spec/timing.toml [sta]`) applies to the
  output port and, through the Liberty pin, to the converter's output; the
  input ports drive the converter's own thick-oxide gates (tens of fF), which
  no Liberty table describes.
- Every cell is XORed (Activ, GatPoly, Metal1) against the kit's 84
  standard cells in eight orientations about the cell origin; a whole-cell
  copy is what it finds (a kit cell's shapes inside a larger cell are not).
- The substrate is a local net (SUB) behind each cell's ptap1; array LVS
  references join it through an explicit pin.
- Rise and fall times are single-ended (output Y, 20-80 %).
- The kit deck compares top-level ports by name, so the port-swap fault is
  caught by LVS of the array (deep mode), which instantiates the cell by
  position.
- klayout-pex leaves nets that reach no device out of its netlist: the
  coupling of the pass-through VDD rail and SLEEP track to a cell's nets is
  not extracted (on the unmet list).  Its RC mode stops on the npn13G2
  layer, so the HBT cells have coupling capacitance only (on the unmet list);
  the cells without an HBT (cml2cmos_x1, cml_bias_sleep) are extracted in RC
  mode, and the converter's wire sub-nodes become `<net>__P<k>_<layer>`.
- An ngspice operating point that dynamic gmin stepping failed to find and
  true gmin or source stepping then completed counts as converged; any other
  failure line stops the bench (`sim.converged`).
- The kit DRC runs with one thread per KLayout run (`--density_thr=1`): with
  one per core, a run crashed once with signal 11 while other runs shared
  the cores.

## Tests

`tests/` holds the suite; `tests/patches/` the planted faults (patches a
test applies to a copy; each says in its first lines that it is a deliberate
test bug); `tests/cases/` inputs the project wrote; `tests/known_misses.toml`
planted cases not caught yet, which the unmet list prints.  `make test` runs
the suite on all cores with pytest-xdist (`-n $(nproc) --dist loadfile`: the
tests of one file on one worker, so that a module's fixture, which damages
copies and runs them through the kit's tools, runs once); each test that
builds or simulates works in its own temporary folder.
