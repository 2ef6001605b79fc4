# Figures not yet met

The one list of figures this project has measured outside their bounds, or
has not measured where a bound applies. One row per figure: what (device or
cell, corner, quantity), the bound, the measured value, and the report it
comes from (each row names a file under reports/ that must exist).
`tests/all.tcl` prints this table on every test run, just before its closing
`N passed, N failed` line, and counts a row whose report is missing as a
failure. No release is tagged while a row remains. A row goes when its
report, regenerated, shows the figure within its bound.

| figure | bound | measured | where |
| --- | --- | --- | --- |
| sg13_hv_nmos tt -40 C committed table (format 5, grid S1, 49,376 bytes), gm at 1000 held-out points (seed 2) | 5 % | 5.22 % worst, 1 of 1000 over | reports/format5.md |
| sg13_hv_nmos tt -40 C committed table (format 5, grid S1), Cgg at 1000 held-out points (seed 2) | 25 % | 26.05 % worst, 2 of 1000 over | reports/format5.md |
| sg13_hv_pmos ss 27 C committed table (format 5, grid S1, 48,805 bytes), ID at 200 off-grid points (seed 1) | 5 % | 6.91 % worst, 1 of 200 points over | reports/acceptance.md |
| sg13_hv_pmos ss 27 C committed table (format 5, grid S1), gm at 200 off-grid points (seed 1) | 5 % | 6.85 % worst, 1 of 200 points over | reports/acceptance.md |
| sg13_hv_pmos ss 27 C committed table (format 5, grid S1), gds at 1000 held-out points (seed 2) | 5 % | 7.83 % worst, 3 of 1000 over | reports/format5.md |
| sg13_hv_nmos tt -40 C: a grid within 5 % on ID, gm, gds at both acceptance sets, within the byte budget | 51,200 bytes | none measured up to 74,950 bytes: S1 misses one gm point at 1000 (5.22 %), S2 (51,528 bytes) gds 5.12 % at 200; for S1 the judge puts the rest in the plane (gds 5.09 % with VSB, L on nodes, 4.03 % with VGS on a node too: VGS) | reports/format5.md |
| sg13_hv_pmos ss 27 C: a grid within 5 % on ID, gm, gds at both acceptance sets, within the byte budget | 51,200 bytes | none measured up to 75,832 bytes (every design with 11 or 12 L nodes: gds 7.1-7.8 % at 1000 points); for S1 the judge puts it in VSB (gds 10.16 %) and VGS (in-plane gds 6.66 % against 3.94 % for VDS alone) | reports/format5.md |
| sg13_hv_nmos tt 27 C committed table, ID at 200 off-grid points (seed 1) | 5 % | 6.93 % worst, 2 of 200 points over | reports/acceptance.md |
| sg13_hv_nmos tt 27 C committed table, gm at 200 off-grid points (seed 1) | 5 % | 6.21 % worst, 2 of 200 points over | reports/acceptance.md |
| sg13_hv_nmos tt 27 C committed table, gds at 200 off-grid points (seed 1) | 5 % | 10.41 % worst, 6 of 200 points over | reports/acceptance.md |
| sg13_hv_nmos tt 125 C committed table, ID at 200 off-grid points (seed 1) | 5 % | 5.65 % worst, 2 of 200 points over | reports/acceptance.md |
| sg13_hv_nmos tt 125 C committed table, gds at 200 off-grid points (seed 1) | 5 % | 10.34 % worst, 3 of 200 points over | reports/acceptance.md |
| sg13_hv_nmos ss 27 C committed table, ID at 200 off-grid points (seed 1) | 5 % | 7.29 % worst, 2 of 200 points over | reports/acceptance.md |
| sg13_hv_nmos ss 27 C committed table, gm at 200 off-grid points (seed 1) | 5 % | 6.53 % worst, 2 of 200 points over | reports/acceptance.md |
| sg13_hv_nmos ss 27 C committed table, gds at 200 off-grid points (seed 1) | 5 % | 12.00 % worst, 6 of 200 points over | reports/acceptance.md |
| sg13_hv_nmos ff 27 C committed table, ID at 200 off-grid points (seed 1) | 5 % | 6.16 % worst, 2 of 200 points over | reports/acceptance.md |
| sg13_hv_nmos ff 27 C committed table, gm at 200 off-grid points (seed 1) | 5 % | 5.61 % worst, 1 of 200 points over | reports/acceptance.md |
| sg13_hv_nmos ff 27 C committed table, gds at 200 off-grid points (seed 1) | 5 % | 9.51 % worst, 6 of 200 points over | reports/acceptance.md |
| sg13_hv_nmos ff 27 C committed table, Cgg at 200 off-grid points (seed 1) | 25 % | 28.1 % worst, 1 of 200 points over | reports/acceptance.md |
| sg13_hv_nmos sf 27 C committed table, ID at 200 off-grid points (seed 1) | 5 % | 6.93 % worst, 2 of 200 points over | reports/acceptance.md |
| sg13_hv_nmos sf 27 C committed table, gm at 200 off-grid points (seed 1) | 5 % | 6.58 % worst, 2 of 200 points over | reports/acceptance.md |
| sg13_hv_nmos sf 27 C committed table, gds at 200 off-grid points (seed 1) | 5 % | 11.34 % worst, 7 of 200 points over | reports/acceptance.md |
| sg13_hv_nmos fs 27 C committed table, ID at 200 off-grid points (seed 1) | 5 % | 6.56 % worst, 2 of 200 points over | reports/acceptance.md |
| sg13_hv_nmos fs 27 C committed table, gm at 200 off-grid points (seed 1) | 5 % | 5.99 % worst, 2 of 200 points over | reports/acceptance.md |
| sg13_hv_nmos fs 27 C committed table, gds at 200 off-grid points (seed 1) | 5 % | 8.56 % worst, 6 of 200 points over | reports/acceptance.md |
| sg13_hv_nmos fs 27 C committed table, Cgg at 200 off-grid points (seed 1) | 25 % | 26.6 % worst, 1 of 200 points over | reports/acceptance.md |
| sg13_hv_pmos tt -40 C committed table, ID at 200 off-grid points (seed 1) | 5 % | 5.81 % worst, 1 of 200 points over | reports/acceptance.md |
| sg13_hv_pmos tt -40 C committed table, gm at 200 off-grid points (seed 1) | 5 % | 5.38 % worst, 2 of 200 points over | reports/acceptance.md |
| sg13_hv_pmos tt -40 C committed table, gds at 200 off-grid points (seed 1) | 5 % | 13.15 % worst, 5 of 200 points over | reports/acceptance.md |
| sg13_hv_pmos tt 27 C committed table, gds at 200 off-grid points (seed 1) | 5 % | 8.17 % worst, 3 of 200 points over | reports/acceptance.md |
| sg13_hv_pmos tt 125 C committed table, gds at 200 off-grid points (seed 1) | 5 % | 7.01 % worst, 2 of 200 points over | reports/acceptance.md |
| sg13_hv_pmos ff 27 C committed table, gds at 200 off-grid points (seed 1) | 5 % | 8.91 % worst, 2 of 200 points over | reports/acceptance.md |
| sg13_hv_pmos sf 27 C committed table, gds at 200 off-grid points (seed 1) | 5 % | 7.64 % worst, 3 of 200 points over | reports/acceptance.md |
| sg13_hv_pmos fs 27 C committed table, gds at 200 off-grid points (seed 1) | 5 % | 9.55 % worst, 7 of 200 points over | reports/acceptance.md |
| sg13_hv_nmos tt -40 C, grid B1 (63483 bytes), ID at 1000 held-out points (seed 2) | 5 % | 8.62 % worst, 10 of 1000 over | reports/hv_budget.md |
| sg13_hv_nmos tt -40 C, grid B1 (63483 bytes), gm at 1000 held-out points (seed 2) | 5 % | 8.47 % worst, 10 of 1000 over | reports/hv_budget.md |
| sg13_hv_nmos tt -40 C, grid B1 (63483 bytes), gds at 1000 held-out points (seed 2) | 5 % | 32.58 % worst, 29 of 1000 over | reports/hv_budget.md |
| sg13_hv_nmos tt -40 C, grid B2 (80297 bytes), ID at 1000 held-out points (seed 2) | 5 % | 8.55 % worst, 11 of 1000 over | reports/hv_budget.md |
| sg13_hv_nmos tt -40 C, grid B2 (80297 bytes), gm at 1000 held-out points (seed 2) | 5 % | 8.32 % worst, 13 of 1000 over | reports/hv_budget.md |
| sg13_hv_nmos tt -40 C, grid B2 (80297 bytes), gds at 1000 held-out points (seed 2) | 5 % | 16.61 % worst, 28 of 1000 over | reports/hv_budget.md |
| sg13_hv_nmos tt -40 C, grid B4 (146650 bytes), gds at 1000 held-out points (seed 2) | 5 % | 7.02 % worst, 4 of 1000 over | reports/hv_budget.md |
| sg13_hv_nmos tt -40 C, grid B5 (184154 bytes), gds at 1000 held-out points (seed 2) | 5 % | 5.21 % worst, 1 of 1000 over | reports/hv_budget.md |
| sg13_hv_nmos tt -40 C, grid B6 (251623 bytes), gds at 1000 held-out points (seed 2) | 5 % | 5.38 % worst, 1 of 1000 over | reports/hv_budget.md |
| sg13_hv_nmos fs 27 C, grid B3 (119556 bytes), gds at 1000 held-out points (seed 2) | 5 % | 5.73 % worst, 1 of 1000 over | reports/hv_budget.md |
| sg13_hv_nmos sf 27 C, grid B3 (119110 bytes), gds at 1000 held-out points (seed 2) | 5 % | 5.77 % worst, 1 of 1000 over | reports/hv_budget.md |
| sg13_hv_nmos ss 27 C, grid B3 (119161 bytes), gds at 1000 held-out points (seed 2) | 5 % | 5.71 % worst, 3 of 1000 over | reports/hv_budget.md |
| sg13_hv_nmos tt -40 C, grid B3 (122501 bytes), gds at 1000 held-out points (seed 2) | 5 % | 7.48 % worst, 5 of 1000 over | reports/hv_budget.md |
| sg13_hv_nmos tt 27 C, grid B3 (119489 bytes), gds at 1000 held-out points (seed 2) | 5 % | 6.08 % worst, 1 of 1000 over | reports/hv_budget.md |
| sg13_hv_pmos ff 27 C, grid B3 (120350 bytes), gds at 1000 held-out points (seed 2) | 5 % | 6.44 % worst, 1 of 1000 over | reports/hv_budget.md |
| sg13_hv_pmos fs 27 C, grid B3 (118764 bytes), ID at 1000 held-out points (seed 2) | 5 % | 5.26 % worst, 2 of 1000 over | reports/hv_budget.md |
| sg13_hv_pmos fs 27 C, grid B3 (118764 bytes), gds at 1000 held-out points (seed 2) | 5 % | 7.91 % worst, 4 of 1000 over | reports/hv_budget.md |
| sg13_hv_pmos sf 27 C, grid B3 (119882 bytes), ID at 1000 held-out points (seed 2) | 5 % | 5.50 % worst, 1 of 1000 over | reports/hv_budget.md |
| sg13_hv_pmos sf 27 C, grid B3 (119882 bytes), gm at 1000 held-out points (seed 2) | 5 % | 5.21 % worst, 1 of 1000 over | reports/hv_budget.md |
| sg13_hv_pmos sf 27 C, grid B3 (119882 bytes), gds at 1000 held-out points (seed 2) | 5 % | 6.48 % worst, 1 of 1000 over | reports/hv_budget.md |
| sg13_hv_pmos ss 27 C, grid B3 (118756 bytes), ID at 1000 held-out points (seed 2) | 5 % | 5.80 % worst, 5 of 1000 over | reports/hv_budget.md |
| sg13_hv_pmos ss 27 C, grid B3 (118756 bytes), gm at 1000 held-out points (seed 2) | 5 % | 5.24 % worst, 1 of 1000 over | reports/hv_budget.md |
| sg13_hv_pmos ss 27 C, grid B3 (118756 bytes), gds at 1000 held-out points (seed 2) | 5 % | 8.30 % worst, 3 of 1000 over | reports/hv_budget.md |
| sg13_hv_pmos tt -40 C, grid B3 (122716 bytes), ID at 1000 held-out points (seed 2) | 5 % | 5.39 % worst, 1 of 1000 over | reports/hv_budget.md |
| sg13_hv_pmos tt -40 C, grid B3 (122716 bytes), gm at 1000 held-out points (seed 2) | 5 % | 5.27 % worst, 1 of 1000 over | reports/hv_budget.md |
| sg13_hv_pmos tt -40 C, grid B3 (122716 bytes), gds at 1000 held-out points (seed 2) | 5 % | 8.24 % worst, 8 of 1000 over | reports/hv_budget.md |
| sg13_hv_pmos tt 27 C, grid B3 (119974 bytes), ID at 1000 held-out points (seed 2) | 5 % | 5.03 % worst, 1 of 1000 over | reports/hv_budget.md |
| sg13_hv_pmos tt 27 C, grid B3 (119974 bytes), gds at 1000 held-out points (seed 2) | 5 % | 8.08 % worst, 3 of 1000 over | reports/hv_budget.md |
| sg13_hv_nmos Cdd against its .ac (mos_tt 27 C, 24 points) | 2 % | 2.53 % worst; 17 of 24 points within 2 % on Cgg, Cgd and Cdd | reports/cap_check.md |
| sg13_hv_pmos Cdd against its .ac (mos_tt 27 C, 24 points) | 2 % | 2.42 % worst; 22 of 24 points within 2 % on Cgg, Cgd and Cdd | reports/cap_check.md |
| npn13G2 cpi (stored, intrinsic) against the terminal .ac imag(Y11 + Y12)/w at 3 GHz, 27 and -40 C | 2 % | +100.4 % worst (hbt_bcs 27 C, VBE 0.94 V, VCE 1.5 V, Nx 4, IC 17.8 mA); 58 of 108 points over 2 % | reports/hbt_cap_check.md |
| npn13G2 capacitances against .ac at 125 C | 2 % | not measured: ngspice 45 cannot start a cold .ac operating point there reliably | reports/hbt_cap_check.md |
| push-out of sg13g2_nand2_2 and sg13g2_buf_8 (switching victims), glitch_estimate against transistor transients | 10 % | not measured: glitch_estimate refuses them (APEXGRID-805) | reports/glitch.md |
| push-out at skews before the victim input's 50 % point, every holder | 10 % | not measured: outside the slice (APEXGRID-803) | reports/glitch.md |
| push-out on the timed path at the fast corner (ff, -40 C, 1.32 V): SDF with push-out against the transistor transient | 10 % | not measured: glitch_estimate's holder tables stop at VDD 1.2 V (APEXGRID-105) | reports/path_fast.md |
