# node-bridge

A Python generator of CML/CMOS level-converter slices for the IHP SG13G2
kit (`$PDK_ROOT/ihp-sg13g2`): 7.56 um slices (two 3.78 um rows) for columns
of converters beside a driver column.  Each cell goes from the spec files
through its drawing with the kit's `SG13_dev` PCells, the kit's DRC and LVS,
klayout-pex extraction, post-layout ngspice at the typical and slow corners,
an independent second bench, and its views (LEF, Verilog with specify,
datasheet).  Every step is a gate.

## Two commands (on a fresh machine of the project's `chip` kind)

    make cells     # build every cell through all sign-off gates (installs klayout-pex's venv first)
    make test      # build, then the test suite, then the unmet list

CI runs `bash .ci/run`, which installs what the project uses (Debian packages
after `apt-get update`, pytest, the klayout-pex venv) and then runs `make test`.
`make corners` adds the corners beyond typical and slow; `make unmet` prints
the unmet list: each entry of the mission's checklist (`checklist.toml`) not
built yet, each built entry whose gate did not run or pass, each failed gate
and unmet figure of the build, and the listed misses.

## Pipeline (`python -m nodebridge.build`, run folders under `build/<cell>/`)

| stage | module | reports |
|---|---|---|
| spec check | `nodebridge/spec.py` | bad input: error naming file and key, exit 2, nothing written |
| 01 drawing | `nodebridge/cells/*.py`, `draw.py`, `array.py` | `<cell>.gds`, `<cell>_array.gds` (3 slices x 2 cells, tap cells at the ends) |
| 01 netlists | `nodebridge/schematic.py` (xschem, hand-drawn `cells/<cell>/<cell>.sch`) | `01_netlist/` |
| 02 DRC | `nodebridge/drc.py` (kit `run_drc.py --no_density`, main and extra rules) | `02_drc/<top>/` |
| 03 LVS | `nodebridge/lvs.py` (kit `run_lvs.py`; verdict read from the log) | `03_lvs/<top>/` |
| 04 extraction | `nodebridge/pex.py` (klayout-pex 2.5D, coupling capacitance) | `04_pex/` |
| 05 simulation | `nodebridge/sim.py`, `benches/cml_stage.sp`, `verdict.py` | `05_sim/<corner>/` |
| 06 second bench | `nodebridge/crosscheck.py`, `benches/crosscheck.sp` | `06_xcheck/<corner>/` |
| 07 views | `nodebridge/views.py` | `07_views/` (LEF, Verilog, datasheet, `results.json`) |

The solver placer (z3) and track router (CP-SAT) are not built yet:
`cml_buf_x1` uses a fixed placement derived from the spec.  They stand on
the unmet list with everything else not yet built (`checklist.toml`,
`make unmet`).

## Spec files

- `spec/slice.toml`: slice geometry, rails (VSS Metal1 at y = 0, VCC the CML
  supply Metal1 at y = 7.56 um, VDD the CMOS supply on a Metal3 rail along
  the middle, since an npn13G2 leaves no room for a Metal1 rail inside the
  slice), Metal3 bias and sleep tracks, Metal2 pin columns, edge keep-outs,
  tap policy.
- `spec/supply.toml`: supplies, limits (each citing its document and
  section), tail current, swing, the corners.
- `spec/bounds.toml`: sizing bounds.

## Cells

| cell | what | figures |
|---|---|---|
| `cml_buf_x1` | npn13G2 pair (Nx=1), rppd loads (0.5 x 1.2 um), sg13_lv_nmos tail (4/0.5 um, 2 fingers) on `VBN` | `cells/cml_buf_x1/datasheet.md` |
| `slice_tap` | slice-end tap cell (ntap1 to VCC, ptap1 to VSS) | DRC and LVS alone and in the array |

`cml_buf_x1`, from `python -m nodebridge.build` (`make cells`) on 2026-12-17,
post-layout, typical / slow corner: 17.28 x 7.56 um (130.64 um2); least
differential swing 310.2 / 323.0 mV (limit ln(99) kT/q at 125 C = 157.7 mV);
tail current 415.0 / 401.8 uA; delay 4.94 / 6.36 ps (output rising),
4.88 / 6.31 ps (falling); standby supply current with the bias off
1.3 / 17.6 nA.  The datasheet lists every figure with its run.

## Decisions written down

- Rails: the slice's Metal1 rails carry VSS (bottom) and the CML supply VCC
  (top, 2.0 V typical); the CMOS supply VDD (1.2 V) is a Metal3 rail along
  the middle, drawn only by cells that use it.  A column mirrors every other
  slice (MX), so neighbours share their edge rail.
- The substrate is a local net (SUB) behind each cell's ptap1; the array's
  LVS reference joins it through an explicit pin, since a global `sub!`
  would become an unlabelled top-level port.
- Rise and fall times are single-ended (output Y, 20-80 %): the differential
  ones of this symmetric cell are equal, the single-ended ones are not.
- The kit deck compares top-level ports by name, so the port-swap fault is
  caught by LVS of the array (deep mode), which instantiates the cell by
  position.

## Tests

`tests/` holds the suite; `tests/patches/` the planted faults (patches a
test applies to a copy; each says in its first lines that it is a deliberate
test bug); `tests/cases/` inputs the project wrote; `tests/known_misses.toml`
planted cases not caught yet, which the unmet list prints.  `checklist.toml`
holds every item of the mission (cells, views, parts, invariants, proof
items, planted faults, CI checks, later work), each marked built only where
the gates it names (a gate of the build's `results.json` or a test of
`tests/`) run in CI; `tests/test_unmet.py` fails when a built item's gate did
not run or did not pass.
