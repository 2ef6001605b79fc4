# All device x corner x temperature jobs through make

Measured on 2026-12-16 (8-core machine; ngspice-45; IHP kit in $PDK_ROOT/ihp-sg13g2).

`make -j tables` runs one target per device x corner x temperature:
4 devices (sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos) x 5 corners
(mos_tt, mos_ss, mos_ff, mos_sf, mos_fs) x 3 temperatures (-40, 27, 125 C) = 60 jobs,
each one ngspice session, on the small default grid (tools/default_grid.tcl):
17 VGS x 17 VDS from 0 to the kit's limits, 4 VSB over the lower half of its limit,
4 lengths (Lmin, 2 Lmin, 1 um, 4 um), W = 1 um: 4,624 points per job.

| run | wall time |
| --- | --- |
| make -j8, empty cache | 5.0 s |
| make -j2, empty cache | 8.0 s |
| make -j2 -B, every job a cache hit | 2.9 s |

Result: 60 of 60 tables written (24M of raw text under build/tables/, not committed),
every point of every job finite, in row order and at the grid's node voltages
(the checks in lib/apexgrid/sweep.tcl), no error or warning line in any ngspice log;
60 of 60 headers say extrapolation 0 (no 150 C job in this set).
