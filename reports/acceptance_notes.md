## Stop 12: kinks of the models in L, the gm/ID blend, and what the 5 % bound costs (measured)

**The models bend sharply in L.** `make report-lkinks` (tools/lkink_scan.tcl, reports/lkinks.md) sweeps each
model in L at four biases and finds lengths where the slope of ln ID or ln gds along ln L jumps; each is at the
same length, to 0.5 nm, at tt, ss, ff and -40, 27, 125 C, and moves with W (the tables' 1 um). The strongest is HV
NMOS at 1.162 um: d ln ID / d ln L goes from -0.92 to -2.9 (VGS 0.75 V, VDS 0.5 V, VSB 1.5 V, tt -40 C), and the
old HV NMOS L axis (nodes 1.035 and 1.485 um) interpolated across it. Replaying the query's L interpolation on dense
L sweeps (10 biases, tt -40 and 27 C; ID, gm, gds) the worst error of L alone was 9.8 %; with a node at 1.162 um
that the stencil does not cross (the table's `lbreak`) and end-rule slopes at the stencil's ends, 4.8 % on the
committed 9-node axis {0.45 0.5175 0.63 0.7875 1.0 1.162 1.485 3.0 9.9} um. Optimised node sets with the break:
9 nodes 4.5 %, 10 nodes 3.1 %, 11 2.9 %, 14 1.3 % (10 nodes take the files over 51,200 bytes). Other coordinates
for L do not help: ln L 10.4 %, 1/L 10.5 %, L^-1/2 10.1 %, L 13.8 % (the error is the kink and the roll-off).

**gm/ID in strong inversion carried the ID code step.** Where a file has no gmg (the HV files), gm/ID was the
slope of the EKV cubic. That slope moves with 1.5 times the ID code step (0.65 %) over the VGS step: on a 47-node
VGS axis (0.07 V) HV NMOS gm was 9.9 % off at VGS 2.6 V with ID within 0.3 % (ID on the row: 1.670, 1.736,
1.816, 1.876e-4 A, steps of 6.6, 8.0, 6.0e-6 A where gm gives 7.4e-6 A). gm/ID is now the EKV slope where the
row's ln ID changes by 1 or more across the cell and PCHIP on the stored gm/ID where it changes by 0.5 or less,
linear between (query::r_blend): HV NMOS tt -40 C, 1000 points, gm over 5 % 22 to 18; on the 47-node axis, 200
points, 5 to 1.

**Measured on 1000 acceptance points per table** (seed 1, the C kernel, HV NMOS tt -40, 27, 125 C and ss, sf,
ff 27 C): points over 5 % on ID, gm, gds, both with this stop's query: old L axis 44, 38, 120; committed axis
37, 30, 110. At tt -40 C alone: old axis and old query 21, 25, 48 (Tcl reference); old axis, this query 18, 18,
48; committed axis 12, 11, 35. The committed 200-point check (its points change with
the grid: they are kept 2 % of a step off every node) moved the other way on ID: over the 7 HV NMOS tables ID 8
to 16, gm 17 to 13, gds 38 to 42; HV PMOS (same grid, the query changes only) ID 4 to 3, gm 5 to 2, gds 30 to
30. With 200 points a table's count moves by a few points with the point set, so the 1000-point figures decided.

**Tried this stop, measured, not kept:**
- *gds along VDS held to its integral* (ln gds = Hermite + c 16 t^2 (1 - t)^2 with c such that the integral of
  gds over the cell is ID(y1) - ID(y0), faded out where that difference is within 3 to 10 ID code steps): on an
  HV NMOS weak-inversion row (tt -40 C, VGS 0.574 V, VSB 0.528 V, L 2.48 um) the first VDS cell went from -12 %
  to within 1.2 %, but the second cell (a 1.4 % change of ID) stays at 8 % (the difference is within the code
  steps), and on LV it moved points out (LV NMOS tt -40 C, 1000 points, gds over 5 %: 2 to 8); on the first cell
  only it is neutral on LV and takes HV NMOS -40 C from 48 to 46 points.
- *ln(gds/ID) along VGS and VSB* instead of ln gds (gds = ID exp(r)): along VGS alone (HV NMOS tt -40 C, 385
  points) gds over 5 % 9 to 8 but worst 10.6 to 13.9 % with the limited Hermite; free Hermite overflows.
- *A two-number model of the L slope per row* (d ln ID / d ln L = A - (gm/ID) B, a threshold shift B and a
  beta term A, a few hundred numbers per file): in weak inversion the slope moves from 0.52 to -0.11 at constant
  gm/ID (HV NMOS tt -40 C, VDS 0.5 V, VSB 0.5 V, L 1 um), so a derivative in L needs a full stored parameter.
- *Slopes coded linearly, as gdx/gds, gmx/gds, gdsb/gds, gmb/ID* at 1/64 V^-1: larger than the log codes (gdx
  7.9 to 9.1 KB, gmx 5.2 to 9.6 KB on HV NMOS tt -40 C).

**What the 5 % bound costs on HV** (`make -j report-hv-budget`, reports/hv_budget.md: HV NMOS tt -40 C, the
hardest table, on denser grids with the same query, 200 points seed 1 and 1000 points seed 2): the 200-point
check passes from 122.5 KB (VGS 30, VDS 17 dense below 0.3 V, VSB 8, L 13 with the kinks as nodes: worst ID
2.9 %, gm 2.7 %, gds 4.3 %), 2.4 times the budget. The same grid (B3) at every HV table of the plan, 112.6 to
122.7 KB: 13 of 14 pass the 200-point check (all 7 HV NMOS, worst ID 3.0 %, gm 2.7 %, gds 4.3 %; HV PMOS 6 of
7, tt -40 C has 2 gds points at up to 5.6 %); at 1000 points B3 leaves 0 to 8 gds points between 5 and 8.3 %,
and 251.6 KB (4.9 times) still leaves one at 5.4 % on HV NMOS tt -40 C. Every direction takes part: with 13 L nodes alone
(63.5 KB) gds is 15 % at 200 points, with VDS 17 as well (80.3 KB) 6.7 %. The 50 KB budget and the 5 % bound
at random points are not both reachable for HV with this store and query; LV meets both.

## This stop: the EKV map along VGS, and what the HV tables still miss (measured)

**VGS interpolation through EKV's v(ID/IS).** F = ln(ID/n(VDS)) is straight in weak inversion but bends
through moderate inversion, and on the HV grid's 0.14 V VGS steps its cubic missed there (and HV files do
not hold gmg, so gm/ID was a pchip). Along VGS the cubic Hermite is now taken on v = 2 ln(exp(sqrt(i)) - 1),
i = ID/(n IS), which is linear in VGS for an ideal device in every inversion level, with the exact slopes
k gm/ID (k = i dv/di); gm/ID is the derivative of the same cubic where a file has no gmg. IS is one number
per stored VGS row (query::prepare): nUT = 1/max(gm/ID) on the row, and the lower median over the row's
moderate-inversion nodes of ID/i, where i solves EKV's gm nUT/ID = (1 - exp(-sqrt i))/sqrt i. Any IS
keeps the nodes and their slopes exact; a good one makes the cubic nearly a line. No byte is added.
- *1-D, before it was kept* (ngspice sweeps in 10 mV along VGS, HV NMOS tt -40 C, the table's 24 VGS
  nodes, three (VDS, VSB, L) rows): worst ID 5.9 / 2.9 / 2.1 % to 1.9 / 1.0 / 0.8 %, worst gm 8.7 / 4.6 /
  10.9 % to 2.7 / 1.5 / 1.2 %. With gmg Hermite on gm/ID (the LV files) gm was 6.7 / 1.7 / 6.0 %.
- *On the acceptance points* (same tables, same seed): HV NMOS worst gm 14.8 to 6.6 %, points outside the
  gm bound 29 to 17, ID 9 to 8; HV PMOS worst gm 7.5 to 6.7 %, outside 5 to 3. LV: every table still
  within bounds; gm/ID from the EKV cubic instead of the gmg Hermite put 8 LV points over 5 % on gm (worst
  10.8 %), so where a file holds gmg, gm/ID keeps the gmg Hermite and only F goes through the map.
- The C kernel (csrc/mosquery.c) does the same in the same order: query_c.test still finds the kernel and
  the Tcl reference equal to the last bit.

**What still fails on HV, by direction** (tools/lut_diag.tcl on the new query, worst 10 points each of HV
NMOS tt -40 C and tt 27 C gds, HV PMOS ss 27 C gds): of the 25 points over 5 %, 12 fall inside 1.5 % when
VDS alone is snapped to its node (weak and moderate inversion, VDS 0.07 to 0.18 V) and 4 when VSB alone
is (HV PMOS, weak inversion in saturation); the rest are mixed.
- *VDS.* On dense ngspice sweeps (HV NMOS tt -40 C, VSB 1.39 V, L 6.66 um, VGS 0.77 to 1.2 V) ln gds by
  Hermite with exact slopes on the committed 12-node VDS axis misses by up to 22 % (the weak-inversion
  gds falls with a 15 mV e-fold between 0.05 and 0.1 V, not UT's 20 mV, and in moderate inversion the
  saturation knee sits inside the 0.103 to 0.227 V cell); with nodes every 35 to 70 mV below 0.3 V it
  misses by 1.2 % at most. A weak-inversion VDS profile per (VSB, L) subtracted from ln gds took the weak
  rows from 20 % to 3.4 % but not the moderate ones (17 to 26 %), nor did an EKV reverse-current
  backbone (16 to 21 %).
- *That profile as a query prototype* (not kept; measured on the committed tables, the profile from
  33 ngspice points per (VSB, L) plane from 0 to the first VDS node above 0.3 V, at the highest VGS node
  still in weak inversion, weighted per VGS row by how much of it the row's first VDS step shows, and
  not at all where it shows less than 60 % of it, in full above 90 %): gds points over 5 % 10 / 7 / 8 / 5 to 7 / 5 / 5 / 5 and worst gds 15.1 /
  11.8 / 23.5 / 13.0 % to 15.8 / 9.6 / 14.0 / 9.7 % (HV NMOS tt -40, tt 27 C, HV PMOS ss 27 C, tt -40 C).
  It needs a second sweep and about 1.5 KB per file, so the HV capacitances would have to go to coarser
  codes; the moderate-inversion points stay. It is the next step for weak-inversion gds, not a pass.
- *A constant-ID path along L* (query only, not kept: each L plane taken at VGS + s (ln L(m) - ln L),
  s the VGS shift per unit ln L that keeps ID between the bracketing L planes at the nearest node, the
  W/L part removed, within 0.3 V): LV NMOS tt 27 C worst ID 3.6 to 2.1 %, gm 3.5 to 1.5 %, but HV NMOS
  points over 5 % on ID 8 to 24 and on gm 17 to 28 (one shift, taken between two planes, carried
  across the four-plane stencil).
- *Measured as tables* (choices of tools/grids.tcl, each characterised afresh and checked on the
  acceptance points by tools/choice_accept.tcl): O (15 VDS
  values, 35 to 70 mV below 0.3 V, capacitance codes at 4 and second-derivative codes at 16 base steps)
  fits (48.5 to 50.4 KB at tt) but gds points outside the bound are 12 / 6 / 5 / 4 against T's 10 / 7 /
  5 / 3 (HV NMOS -40, 27 C, HV PMOS -40, 27 C); with the default codes (O2) 7 and 2 (HV NMOS -40 C,
  HV PMOS 27 C) but 58.0 and 56.3 KB: the coarse second-derivative codes give back what the VDS nodes
  win. A seventh VSB plane (V7) did not move HV PMOS ss 27 C (gds 8 points outside either way) and takes
  52.2 to 54.3 KB. Q (13 VDS values: O's start, six above 0.3 V; capacitance codes at 4 steps, 49.8
  to 50.7 KB) clears the low-VDS points but puts 15 and 12 HV NMOS points over 5 % on gds (-40, 27 C),
  in strong inversion at VDS 2.6 to 3.0 V where impact ionisation bends gds between its sparse upper
  nodes. Second-derivative codes at the base step instead of 4 (T1, +6.5 KB) leave gds at 9 / 6 / 8
  points outside (HV NMOS -40, 27 C, HV PMOS ss 27 C) against 10 / 7 / 8. Even O2, the densest VDS axis
  measured, leaves 7 HV NMOS -40 C points between 5 and 8.4 % on gds, all in saturation (VDS 0.37 to
  2.9 V), from the VSB, L and VGS steps. VGS cannot pay for VDS: with the EKV map, 20 uniform VGS values miss by 3.7 % (ID)
  and 4.9 % (gm) in 1-D already, 18 by 6.4 and 7.2 %.

## Earlier stops: what changed, and why the HV tables failed (measured)

**The LV tables now pass** (14 of 14, worst ID 3.66 %, gm 3.54 %, gds 4.79 %; before: 4 of 14, gds up to
11.2 %). Three changes, each measured on the acceptance points before it was kept:

- **Exact slopes for gds.** The knee of gds between triode and saturation is too sharp for slopes guessed
  from neighbouring nodes: on dense ngspice sweeps (5 mV in VDS, 10 mV in VGS, sg13_lv_nmos tt 27 C and
  -40 C, L = 0.13, 0.52 and 3 um) ln gds interpolated along VDS by pchip on the old 15-node VDS axis missed
  by up to 21 % (27 C) and 28 % (-40 C), and along VGS on the 75 mV axis by up to 12 % and 14 %; with the
  exact slopes of ln gds at the same nodes, 9 % and 11 % along VDS, 2 % and 4 % along VGS. The tables now hold the second derivatives
  gmx = d2ID/dVGSdVDS and gdx = d2ID/dVDS2 (and, LV, gmg = d2ID/dVGS2 for gm/ID along VGS), by difference
  quotients at 1 mV (sweep::runs).
- **A VDS axis spaced geometrically** (17 values, first step 16 mV, `grid_vector -expo 3`): with exact
  slopes, the worst 1-D error of ln gds along VDS over the dense sweeps fell from 8.7 % / 11.4 % (15 values,
  power 1.7) to 2.4 % / 3.1 %.
- **Channel quantities.** ID = ids + iavl and gds = dID/dVDS: PSP's own gds is the derivative of the whole
  drain current, junction and GIDL conductance included, which does not scale with the finger count (HV
  NMOS, tt -40 C, VGS 0.16 V, VDS 2.43 V: PSP gds 6.4e-16 S, channel 2.5e-21 S; two fingers carry 0.26 x
  twice one finger's PSP gds); the acceptance's two-finger references then missed by about 7 % of the gds
  floor in HV cut-off. gm and gmb are difference quotients of the same ID.

The bytes for the new parameters came from the coder: the residuals are now also predicted from the L
plane below and range-coded with contexts (17 to 20 % smaller than the zlib byte planes of format 2 on the
same tables), so the LV files hold 10 parameters on a 23 x 17 x 4 x 10 grid in 41.5 to 48.9 KB (HV: 10 on 24 x 12 x 6 x 9
in 45.6 to 50.3 KB).

**The HV tables failed** (0 of 14; worst HV NMOS ID 7.4 %, gm 14.8 %, gds 15.1 %; HV PMOS ID 5.8 %, gm 7.5 %,
gds 23.5 %, before the EKV map above; before the exact slopes: gm 43 %, gds 81 %). Measured on the committed tables at the failing points of HV NMOS tt
-40 C, each re-simulated with all but one coordinate snapped to a grid node (the error of one
interpolation direction alone):

- **gm along VGS** (13.5 to 14.6 % from VGS alone at VGS 1.06 to 1.09 V, moderate inversion): the HV VGS
  step is 0.14 V and the HV files do not hold gmg, so gm/ID is a pchip in VGS. gmg is what fixed the same
  direction on LV (gm 4.6 % to 3.5 %).
- **gds along VDS** (13.6 to 14.0 % from VDS alone at VDS 0.068 to 0.077 V, weak inversion): the knee lies
  in the first two HV VDS cells (nodes 0, 0.103 and 0.227 V); 12 VDS values is what fits.
- **ID along L** (6.0 % from L alone at L = 0.459 um, between the first two L nodes 0.45 and 0.517 um,
  where the threshold rolls off): L has no stored slope.
- **The budget.** The HV grid spans twice the voltage of LV at the same 50 KB. gmg beside gdsb on the HV
  grid 24 x 12 x 6 x 9 takes 52.0 to 54.5 KB (four HV tables measured; budget 51,200 bytes). The grid
  study (reports/grid_tradeoff.md, HV PMOS tt 27 C, its own 200 points) puts the committed choice T at gds
  30.4 % in 47.2 KB, and 16 VDS values with every slope (choice D) at gds 7.1 % in 62.4 KB: VDS points are
  what HV gds needs, and they do not fit. gdsb, the VSB slope of gds, took HV PMOS gds from 20 % to 8 to 9 %
  on the acceptance points at 27 C (54 % to 30 % in the grid study) and is kept instead of gmg.

What would fix HV: a derivative in L (a second instance per length at L(1 + e)), gmg for HV, and about 16
VDS values, which needs roughly 1.5 times the present bytes per HV file; the next step is fewer stored
values where they are not needed (the capacitances are smooth enough for every other VGS node, which the
single offset array of the method does not allow without a second layout).

**Tried since, measured, not kept** (tools/lut_diag.tcl snaps one coordinate of each worst point to its
node and re-simulates; tools/grid_study.tcl with STUDY_TEMP; HV NMOS tt -40 C and HV PMOS tt 27 C, 200
points each, worst gds of choice T: 21.0 % and 30.4 %):

- *gds through the excess conductance* H = gds - ID exp(-VDS/T)/(T n(VDS)): on a dense sweep (HV NMOS,
  -40 C, VGS 0.613 V, VSB 0.628 V, L 3.7 um) weak-inversion gds falls with an e-fold of 17.7 mV, not the
  thermal voltage 20.1 mV, so H turns negative between VDS 0.03 and 0.12 V and the transform does not
  apply where it is needed (worst gds unchanged, 21.0 % and 30.4 %).
- *An exponential-plus-linear interpolant for gds in VDS* where the gds slope shrinks by more than e across
  the cell (the decay constant from the two stored slopes): worst gds 21.0 % to 17.4 % on HV NMOS but more
  points over 5 % (12 to 14), and LV NMOS 27 C from 2.7 % to 3.2 %.
- *Denser VDS at the start* (grid_tradeoff.md, choices E, F, G: expo 3.5; 13 values at expo 4; 14 values
  at expo 4 with every slope and coarser codes for the capacitances and second derivatives): worst gds
  17.1 %, 11.2 %, 8.5 % on HV PMOS at 47.4, 50.5 and 52.8 KB; on HV NMOS -40 C 17.8 %, 17.9 %, 17.3 %.
- *Fewer VSB planes to pay for 16 VDS values* (4 VSB, 16 VDS, 10 L, every slope, coarse codes, 41 to
  43 KB): worst ID 16 to 25 %, the 0.88 V VSB step is too coarse for ID.
- *Predicting gm and gds in the coder from the ID values' differences* instead of the planar predictor:
  order-0 entropy of the residuals 4.1 and 7.6 bits per value against 3.1 and 4.6 bits now (HV NMOS tt
  -40 C): no bytes to win there.
- *A non-uniform VGS axis* (choice H: 24 values, 0.1 V steps from 0.35 to 2.15 V where weak and moderate
  inversion lie at every VSB, 0.4 V steps above) and *a VDS axis dense below 0.25 V* (choice I: 13 values),
  measured at tt on all four HV cases (NMOS -40 / 27 C, PMOS -40 / 27 C), worst ID, gm, gds in %:
  T 9.2, 10.0, 21.0 / 8.5, 8.4, 9.9 / 4.5, 9.9, 26.2 / 9.3, 8.7, 30.4;
  H 7.5, 7.9, 20.4 / 13.1, 11.8, 10.7 / 5.5, 5.0, 30.9 / 5.9, 5.5, 33.5 (51.5 to 54.4 KB);
  I 7.4, 7.7, 13.4 / 12.3, 11.0, 13.4 / 4.8, 4.3, 9.8 / 6.0, 5.5, 8.4 (54.9 to 58.0 KB);
  the same with 5 VSB planes and every slope (J, 47.4 to 50.6 KB) 7.8, 7.8, 12.7 / 15.5, 13.7, 13.7 /
  6.2, 5.4, 13.3 / 8.2, 7.4, 10.4. The denser VGS middle helps ID and gm on three of the four cases and
  hurts HV NMOS at 27 C (the coarse steps above 2.15 V); no choice is within 5 % on gds, and the better
  ones do not fit 50 KB.
- *Coarser codes pay for I's axes* (`write_lut -steps`, new: capacitances at 4 and second derivatives at
  16 times the base step, 0.5 and 2.1 % of a value): I shrinks from 54.9 to 47.4 KB at the same errors
  (choice L); with VGS in 0.1 V steps only up to 1.95 V (choice M) every HV file of the 30 fitted, the
  largest 48,965 bytes. Measured on the study's own points M looked better than T on all four HV cases
  but HV NMOS 27 C, so all 30 HV tables were regenerated on M and the full acceptance run (same seed and
  points as above). Against T, over the 14 HV tables: worst ID 7.4 to 10.9 % (NMOS) and 5.8 to 7.0 %
  (PMOS), worst gm 14.8 to 10.0 % and 7.5 to 6.5 %, worst gds 15.1 to 15.9 % and 23.5 to 11.8 %; points
  outside the bounds (ID, gm, gds) NMOS 9, 29, 38 to 13, 14, 38 and PMOS 4, 5, 30 to 12, 10, 36. More
  points fail on ID and, for PMOS, on every quantity, so T stays the committed grid; no HV table passed
  either way.
