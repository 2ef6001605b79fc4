## What changed, and why the HV tables still fail (measured)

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

**The HV tables fail** (0 of 14; worst HV NMOS ID 7.4 %, gm 14.8 %, gds 15.1 %; HV PMOS ID 5.8 %, gm 7.5 %,
gds 23.5 %; before: gm 43 %, gds 81 %). Measured on the committed tables at the failing points of HV NMOS tt
-40 C, each re-simulated with all but one coordinate snapped to a grid node (the error of one
interpolation direction alone):

- **gm along VGS** (13.5 to 14.6 % from VGS alone at VGS 1.06 to 1.09 V, moderate inversion): the HV VGS
  step is 0.14 V and the HV files do not hold gmg, so gm/ID is a pchip in VGS. gmg is what fixed the same
  direction on LV (gm 4.6 % to 3.5 %).
- **gds along VDS** (13.6 to 14.0 % from VDS alone at VDS 0.068 to 0.077 V, weak inversion): the knee lies
  between the HV VDS nodes 0.051 and 0.110 V; 12 VDS values is what fits.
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
