# node-bridge

A Python generator of CML/CMOS level-converter slices for the IHP SG13G2
kit (`$PDK_ROOT/ihp-sg13g2`): 7.56 um slices (two 3.78 um rows) for columns
of converters beside a driver column, with the bias off in standby.  Each
cell goes from the spec files through its drawing with the kit's `SG13_dev`
PCells, the kit's DRC and LVS, klayout-pex extraction, post-layout ngspice
at the typical and slow corners, an independent second bench, and its views
(LEF, Verilog with specify, datasheet); then one slice of the cells, abutted,
is signed off and simulated with its own bias, asleep and awake.  Every step
is a gate.

## Two commands (on a fresh machine of the project's `chip` kind)

    make cells     # build every cell and the slice through all sign-off gates (installs klayout-pex's venv first)
    make test      # build, then the test suite, then the unmet list

CI runs `bash .ci/run`, which installs what the project uses (Debian packages
after `apt-get update`, pytest, the klayout-pex venv) and then runs `make test`.
`make corners` adds the corners beyond typical and slow; `make unmet` prints
the unmet list: each entry of the mission's checklist (`checklist.toml`) not
built yet, each built entry whose gate did not run or pass, each failed gate
and unmet figure of the build, and the listed misses.

## Pipeline (`python -m nodebridge.build`, run folders under `build/<cell>/` and `build/slice/`)

| stage | module | reports |
|---|---|---|
| spec check | `nodebridge/spec.py` | bad input: error naming file and key, exit 2, nothing written |
| 01 drawing | `nodebridge/cells/*.py`, `draw.py`, `array.py` | `<cell>.gds`, `<cell>_array.gds` (3 slices x 2 cells, tap cells at the ends); the array's rail gate |
| 01 netlists | `nodebridge/schematic.py` (xschem, hand-drawn `cells/<cell>/<cell>.sch`) | `01_netlist/` |
| 02 DRC | `nodebridge/drc.py` (kit `run_drc.py --no_density`, main and extra rules) | `02_drc/<top>/` |
| 03 LVS | `nodebridge/lvs.py` (kit `run_lvs.py`; verdict read from the log) | `03_lvs/<top>/` |
| 04 extraction | `nodebridge/pex.py` (klayout-pex 2.5D, coupling capacitance) | `04_pex/` |
| 05 bench | `nodebridge/kinds.py` by cell kind: `bench_cml.py` (CML and ECL stages, `benches/cml_stage.sp`), `bench_bias.py` (`benches/bias.sp`); shared ngspice helpers `sim.py`, shared verdict `verdict.py` | `05_sim/<corner>[_schematic]/` |
| 06 second bench | `crosscheck.py` (`benches/crosscheck.sp`), `xcheck_bias.py` (`benches/xcheck_bias.sp`) | `06_xcheck/<corner>[_schematic]/` |
| 07 views | `nodebridge/views.py` | `07_views/` (LEF, Verilog, datasheet, `results.json`) |
| slice | `build.build_slice`, `bench_slice.py`, `standby.py` | `build/slice/`: drawing, rail gate, DRC, LVS, slice bench, standby gate, `07_views/slice.md` |

Cells are built in the order of `build.CELLS` (a bench's driver first:
`cml_buf_x1`, `cml_bias_sleep`, `ecl_buf_x1`), each (level, corner, bench)
simulation in a thread of its own, then the slice.  A cell is a description
(`cells/<cell>/cell.toml`, with its list of `checks`), a hand-drawn
schematic, a drawing function and its views.

The solver placer (z3) and track router (CP-SAT) are not built yet: every
cell uses a fixed placement derived from the spec.  They stand on the unmet
list with everything else not yet built (`checklist.toml`, `make unmet`).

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

## Cells

| cell | what |
|---|---|
| `cml_buf_x1` | npn13G2 pair (Nx=1), rppd loads (0.5 x 1.2 um), sg13_hv_nmos tail (24/0.6 um, 6 fingers) on `VBN` |
| `ecl_buf_x1` | the same pair and tail plus an npn13G2 emitter follower on each output, sg13_hv_nmos follower sources (6/0.6 um, 1/4 of the tail) on `VBN` |
| `cml_bias_sleep` | the slice's tail reference: rppd resistor (2 x 9.5 um) from VCC through a thick-oxide pmos switch into a thick-oxide diode (1/4 of a tail) whose node is `VBN`; `SLEEP` low turns the switch off (a weak pull-up and a level-shifting nmos on VCC, no static current asleep) and a pull-down holds VBN at VSS |
| `slice_tap` | slice-end tap cell (ntap1 to VCC, ptap1 to VSS), every rail and track passing through; its LEF and Verilog come from the slice stage |

Figures from `python -m nodebridge.build` (`make cells`) on 2026-12-17,
post-layout, typical / slow corner (each cell's `datasheet.md` lists every
figure with its run, schematic-level columns beside them):

| figure | cml_buf_x1 | ecl_buf_x1 | cml_bias_sleep |
|---|---|---|---|
| size (um) | 20.16 x 7.56 | 36.00 x 7.56 | 15.36 x 7.56 |
| least swing (limit 157.7 mV) | 305.4 / 321.9 mV | 304.5 / 321.2 mV | 291.8 / 224.0 mV (a cml_buf_x1 on its own bias) |
| tail current | 408.6 / 400.4 uA (ideal 400 uA reference) | 408.6 / 400.4 uA | 390.5 / 278.5 uA |
| delay, output rising / falling | 5.29 / 5.26 ps, 6.78 / 6.75 ps | 10.85 / 11.23 ps, 13.72 / 14.14 ps | wake-up 1.99 / 3.06 ns, turn-off 6.80 / 11.21 ns |
| max rate (alternating bits, swing above 157.7 mV) | 89.1 / 70.9 Gb/s | 47.3 / 40.6 Gb/s | - |
| standby current, VCC / VDD | 0.23 pA / 0, 0.22 nA / 0 | 0.36 pA / 0, 0.42 nA / 0 | 0.97 pA / 0, 0.61 nA / 0 (with one cml_buf_x1 and its load) |

The slice `slice_tap | cml_bias_sleep | cml_buf_x1 | ecl_buf_x1 | slice_tap`
is 78.24 x 7.56 um; in a column of three (every other slice mirrored), kit
DRC is clean and kit LVS matches a positional reference.  With its own bias,
its least swing is 291.0 / 222.8 mV and it draws 1.09 / 0.77 mA awake; asleep
it draws 1.1 pA / 0.80 nA from all supplies (limit 1.0 uA, at both corners).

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
- The substrate is a local net (SUB) behind each cell's ptap1; array LVS
  references join it through an explicit pin.
- Rise and fall times are single-ended (output Y, 20-80 %).
- The kit deck compares top-level ports by name, so the port-swap fault is
  caught by LVS of the array (deep mode), which instantiates the cell by
  position.
- klayout-pex leaves nets that reach no device out of its netlist: the
  coupling of the pass-through VDD rail and SLEEP track to a cell's nets is
  not extracted (on the unmet list).  Its RC mode stops on the npn13G2
  layer, so the HBT cells have coupling capacitance only (on the unmet list).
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
planted cases not caught yet, which the unmet list prints.
