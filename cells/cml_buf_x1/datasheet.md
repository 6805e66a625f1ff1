# cml_buf_x1 datasheet

Written by `python -m nodebridge.build` on 2026-12-17 (nodebridge.views); every figure below comes from that run.
Post-layout columns: the klayout-pex netlist (2.5D coupling capacitance only, no wire resistance in HBT cells); schematic columns: the xschem netlist of the same cell, the same benches.

Area: 17.28 um x 7.56 um = 130.64 um2.

| figure | unit | typical | slow | typical (schematic) | slow (schematic) |
|---|---|---|---|---|---|
| differential swing at the load's input, least of both states | mV | 310.2 | 323 | 310.2 | 323 |
| tail current (mean of both states) | uA | 415 | 401.8 | 415 | 401.8 |
| power from the CML supply | mW | 0.8301 | 0.7233 | 0.8301 | 0.7233 |
| standby supply current, bias off (VBN at VSS), A = 1 | nA | 1.325 | 17.61 | 1.325 | 17.61 |
| delay, output rising (diff. zero crossing to zero crossing) | ps | 4.944 | 6.361 | 4.717 | 6.051 |
| delay, output falling | ps | 4.879 | 6.305 | 4.668 | 6.009 |
| output Y rise, 20-80 % of its own swing (single-ended) | ps | 15.89 | 18.88 | 14.23 | 17.1 |
| output Y fall, 80-20 % (single-ended) | ps | 4.007 | 13.53 | 3.825 | 14.3 |
| greatest VBC, any HBT of DUT and load, any state | V | 0.3331 | 0.3451 | 0.3311 | 0.3462 |
| greatest VCE, any HBT, any time | V | 0.9733 | 0.8932 | 0.9922 | 0.9097 |
| greatest tail-nmos terminal-pair voltage | V | 1.187 | 1.059 | 1.19 | 1.064 |

Runs:

- typical: `python -m nodebridge.build`, corner typical (mos_tt, hbt_typ, res_typ, 27 C, CML supply 2 V), 2026-12-17
- slow: `python -m nodebridge.build`, corner slow (mos_ss, hbt_wcs, res_wcs, 125 C, CML supply 1.8 V), 2026-12-17
- typical (schematic): `python -m nodebridge.build`, corner typical (mos_tt, hbt_typ, res_typ, 27 C, CML supply 2 V), 2026-12-17
- slow (schematic): `python -m nodebridge.build`, corner slow (mos_ss, hbt_wcs, res_wcs, 125 C, CML supply 1.8 V), 2026-12-17
