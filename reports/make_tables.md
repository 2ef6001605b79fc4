# The committed tables: all device x corner x temperature jobs through make

Measured on 2026-12-16 (8-core machine; ngspice-45; IHP kit in $PDK_ROOT/ihp-sg13g2).

`make -j tables` runs one target per device x corner x temperature: 4 devices (sg13_lv_nmos, sg13_lv_pmos,
sg13_hv_nmos, sg13_hv_pmos) x 5 corners (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs) x 3 temperatures (-40, 27,
125 C) = 60 jobs, each one ngspice session, on the table grid of tools/grids.tcl (table_choice): LV 23 VGS x
17 VDS (expo 3) x 4 VSB x 10 L with 10 stored parameters, HV 24 x 12 (expo 2) x 6 x 9 with 10, W = 1 um,
the kit's VGB/VDB ratings as constraints with the edge fix on. Each VSB sweep runs 21 times (the grid and
the points 1 to 3 mV beside it that give gm, gmb, gds and the second derivatives, sweep::runs). Every
point of every run was finite, in row order, at the grid's node voltages (shifted by the run's offsets),
with no error or warning line in any ngspice log; all 60 files were written under the 51,200-byte budget.

| run | wall time |
| --- | --- |
| make -j8 tables, empty cache, while other jobs kept the 8 cores at a load of about 35 | 51 min 1 s |

(The single-sweep decks of format 2 took 13.8 s on an idle machine; the 21 runs per sweep make the
simulation about 21 times longer, and the load of the other jobs at the time about 5 times more: this
figure is not a clean measurement of the job itself.)

Files: 60, 2,776,237 bytes in all, the largest 50,308 bytes (sg13_hv_nmos_ff_m40.lut); `make libs` merges
each device's 15 into build/lib/DEVICE.aglib (not committed). Repeated runs write the same bytes (checked:
sg13_lv_pmos_fs_m40.lut rewritten from the cache is byte-identical).

Simulating only the stored points (bench/incomplete_time.tcl: bare ngspice on the full-grid deck and the
incomplete-grid deck of the same table grid, mos_tt, 27 C, 5 alternating pairs, medians):

| device | full-grid points | simulated points | saving in points | full sweep (s) | incomplete sweep (s) | saving in time |
| --- | --- | --- | --- | --- | --- | --- |
| sg13_lv_nmos | 13800 | 10540 | 23.6 % | 0.243 | 0.218 | 10.4 % |
| sg13_hv_nmos | 13455 | 9594 | 28.7 % | 0.237 | 0.199 | 16.0 % |

The saving in points is small because the kit's ratings cut off only the corner where VGS + VSB or
VDS + VSB exceeds the limit, and the edge fix keeps the neighbours of that boundary; the time saved is
smaller than the points saved because model loading and the per-VSB .dc set-up do not shrink.
