# apex-grid: method

How apex-grid builds its tables and estimates: definitions, file formats, how
a job runs. The user's guide is README.md; the measured figures are in
reports/README.md; figures not met are in GAPS.md. The reference documents
cited as ../shared/seeds/NNN are listed in ../shared/seeds/INDEX.md. Paths
are given from the repository's top folder.

Contents:

1. MOSFET tables: conventions and stored quantities
2. The incomplete-grid store and its file format
3. Query interpolation
4. How a job runs (ngspice, PDK, threads, scratch folders, cache, kit facts)
5. Source layout
6. Crosstalk on held victims (glitch_estimate)
7. Holder-surface exporters
8. Cell timing: char_cells and write_liberty
9. SPEF, SDF and the timed path
10. Bipolar tables: npn13G2
11. Mismatch of the glitch peak (glitch_sigma)

## 1. MOSFET tables: conventions and stored quantities

- **Polarity.** Tables hold magnitudes in the device's conducting direction.
  For NMOS the grid is (VGS, VDS, VSB); for PMOS the same names mean
  (VSG, VSD, VBS), and ID, gm, gds are positive when it conducts.
- **Reference width** is given with `-wref`, ng = 1; the kit's subcircuit
  computes AS/AD/PS/PD from W. The kit's W range (0.15-10 um LV, 0.30-10 um
  HV) bounds one finger, W/ng, not the total: the model sees W/ng (kit fact
  `w_scope`, with its sources and a measurement in tech/sg13g2/PROVENANCE.md).
  So `define_device -wref 11e-6 -ng 11` is accepted, and one finger of
  10.01 um is refused (APEXGRID-205).
- **Units** SI inside and in the files: V, m, A, S, F.
- **ID** is the channel current, PSP's `ids` plus its impact-ionisation
  current `iavl` (which the channel drives into the bulk: up to 0.4 % of ID
  and 5 to 9 % of gds on the HV devices at VDS = 3 V): the drain terminal
  current less gate tunnelling, junction and GIDL currents, which do not
  scale with the fingers. **gm, gds, gmb** are its derivatives, difference
  quotients of ID at 1 mV (central; one-sided in VDS at VDS = 0, where PSP
  swaps source and drain below): PSP's own gm/gds/gmb are derivatives of the
  whole drain current, whose gds holds the junction and GIDL conductance
  (6e-16 S against a channel 2e-21 S in HV NMOS cut-off; 6.6 times the
  channel's at VGS = 0, VDS = 1.5 V in LV NMOS at -40 C). Deep in cut-off a difference of ID can fall
  under the resolution of ID itself (gds of -1e-19 S at ID = 1e-17 A, LV
  PMOS at -40 C): it is stored as measured, signed. Capacitances are totals:
  Cgg = cgg + cgsol + cgdol + cgbov, Cgd = cgd + cgdol, Cdd = cdd + cgdol +
  cjd, proved against .ac in reports/cap_check.md.
- **Temperature** -40..125 C (the kit facts tmin, tmax); 150 C only with
  `-extrapolate` (the gate temp.extrapolate), and such tables carry the flag
  `model extrapolation` in their header.
- **Width.** A table holds one finger of the reference width; `query_lut -w`
  scales linearly by whole fingers (W must be a multiple of wref; each finger
  keeps the table's width, so a total above 10 um is fine). The kit's
  model is not linear in finger width (at L = 0.13 um one 10 um finger carries
  1.2 to 2.6 times the current of ten 1 um fingers), so another finger width
  needs its own table (`define_device -wref`).
- **Stored beside ID, gm, gds, Cgg, Cgd, Cdd**: gmb (the VSB derivative of
  ID) and the second derivatives gmx = dgm/dVDS (= dgds/dVGS), gdx =
  dgds/dVDS, and per device family gmg = dgm/dVGS (LV) or gdsb = dgds/dVSB
  (HV): each a Hermite slope, so ID, gm/ID and gds interpolate with their
  exact slopes (tools/grids.tcl, `write_lut -params`).

## 2. The incomplete-grid store and its file format

The method of ../shared/seeds/000 (equations (1)-(14)): the grid is filtered
by VGBmin <= VGS+VSB <= VGBmax and VDBmin <= VDS+VSB <= VDBmax (the kit's
ratings with provenance in tech/sg13g2/, or `define_constraint`), unrolled to
one 1D vector per parameter and indexed through one offset array
OS(VDS, VSB), IG = FG + OS, shared by every parameter; L is the fourth
dimension with a constant stride N3 (the constraints do not involve L, so the
offset array does not grow). The edge fix is on by default: each row also
keeps the point past each end of its valid interval and the valid points of
its eight neighbour rows, so every corner of the interpolation cell of any
valid query is stored. The characterisation sweeps only the stored points
(per VSB value a rectangle in VGS x VDS). Files (format apexgrid-lut 5;
read_lut also reads format 4): a
text header (format version, device, corner,
temperature, grid, constraints, the L nodes that sit on a
kink of the model (`lbreak`), the node placement (`place`, where the
table has one), units, encoding, predictor per parameter, the stored
parameters, a CRC-32 of every code, counts, ngspice version, 'model
extrapolation' where it applies, and the SHA-256 of the sidecar PATH.prov,
which holds the provenance prose: kit model files with their hashes, the
corner library, the constraints' and the L kinks' provenance; read_lut reads
a table without its sidecar, and refuses one whose hash differs,
APEXGRID-540)
and a zlib payload: the offset array and per parameter a block of 16-bit
codes (log codes: a 0.65 % step, so within 0.33 %, for ID, gm, gds, gmb;
1.3 % for the capacitances; 2.6 % for the second derivatives, which are only
slopes), the residuals coded by an adaptive binary range coder with 8 contexts
(csrc/rangecode.c, with the Tcl reference in store.tcl giving the same
bytes; 17 to 20 % smaller than zlib on the same residuals). write_lut
refuses a file over 51,200 bytes (APEXGRID-504; the gate lut.budget), read_lut refuses one whose
header, offsets, parameters or point count disagree with its grid and
constraints, and one whose decoded codes miss the CRC-32 (APEXGRID-541).

Predictors (format 5, lossless): the blocks are decoded in the order gds,
gmx, gdx, gdsb, gm, ID, gmb, Cgg, Cgd, Cdd, gmg, and each code is predicted
from codes decoded before it (the quantised values, so coder and decoder
compute the same prediction; the node coordinates come from
`place::coords`, the thermal voltage UT from the header's encoding line):
gds planar in (VGS, VDS), then against the same point one VSB plane down,
then one L plane down; gmx, gdx and gdsb as gds times the 3-point
difference of ln gds along VGS, VDS and VSB; gm by a VDS trapezoid,
gm(j-1) + h (gmx(j-1) + gmx(j))/2; ID by a VDS trapezoid on
F = ln(ID/n), n = 1 - exp(-VDS/UT), with dF/dVDS = gds/ID - e/(UT n)
(implicit in F, 3 Newton steps; at VDS(j-1) = 0 the limits ln(gds UT) and
gdx/(2 gds) + 1/(2 UT)); gmb planar on its code minus gm's; gmg as gm
times the difference of ln gm along VGS; the capacitances planar then L
(format 4's predictor for every block). Where a guide cannot be formed (VDS = 0, a gds not above zero
on the stencil, a neighbour not stored) the planar prediction stands in.
The writer codes each block in each of its modes (guide with and without
the L stage, planar then L) and keeps the smallest. Bytes on three committed
tables written back (`tools/lut_blocks.tcl`; format 4 -> format 5):

| block | HV NMOS tt -40 C | HV PMOS ss 27 C | LV PMOS ss -40 C |
|-------|------------------|-----------------|------------------|
| gds   | 6016 -> 5610     | 6367 -> 6367    | 6070 -> 5727     |
| gmx   | 5000 -> 3403     | 5589 -> 3566    | 5065 -> 3543     |
| gdx   | 7763 -> 6196     | 8094 -> 6858    | 7335 -> 5871     |
| gdsb  | 6029 -> 4632     | 5957 -> 4428    | -                |
| gm    | 4053 -> 2788     | 3590 -> 2817    | 3911 -> 2494     |
| ID    | 3872 -> 2351     | 3299 -> 2249    | 3720 -> 1796     |
| gmb   | 4012 -> 3094     | 3498 -> 2979    | 3891 -> 3326     |
| Cgg, Cgd, Cdd | 8656 -> 8656 | 7895 -> 7895 | 8937 -> 8937     |
| gmg   | -                | -               | 5243 -> 4144     |
| header | 3247 -> 1597    | 2813 -> 1570    | 2685 -> 1497     |
| file  | 48834 -> 38520 (-21.1 %) | 47290 -> 38923 (-17.7 %) | 47008 -> 37492 (-20.2 %) |

Coarser codes (`write_lut -steps`) stay open with every predictor; the
guides then gain less (the study in
../shared/studies/hv-node-placement, Part 3a).

### Placed nodes (format 5)

`define_grid -place {vgs vds}` (lib/apexgrid/place.tcl) keeps the grid's
vectors as the reference axes: the layout, the offset array and equations
(1)-(14) are computed on them unchanged, so a placed table stores the same
indices and counts as the unplaced one. Only the voltages move:

- VGS: in each (VSB, L) plane the nodes from 0 to the last VGS node the VGB
  rating keeps at that VSB are spread over the same span with node density
  0.5 sech((VGS - VT)/0.25 V) + 0.5 uniform (equal steps of its integral,
  the Gudermannian), VT one number per plane: the VGS past the peak of
  gm/ID where gm/ID falls to half the peak, on a 10 mV sweep at one VDS
  valid at every VSB (0.3 of the VDS rating, or less where VDB needs). The
  VT of every plane is in the header (`place`).
- VDS (knee): every VGS node of a plane gets its own VDS nodes, from 0 to
  the last VDS node the VDB rating keeps at that VSB, uniform in w(v) =
  0.45 a(v) + 0.55 ln(1 + v/c0)/ln(1 + top/c0) (c0 = 0.515 V), a the
  normalised asinh((v - Vk)/(0.4 Vk)); Vk = x/(1 + x/asat) + 3 UT, clipped
  to 0.03..3 V, x = gds/gmx at the node's VDS = 0 point, which is n UT in
  weak inversion and about VGS - VT in strong; asat = 1 V up to L = 2 um
  and grows as L beyond (velocity saturation sets in over a length: with a
  fixed 1 V the knee of the 10 um HV NMOS sat 30 % too low, and its gds
  missed by 10 % there in the judge's in-plane set; with the L rule 4.6 %). The axes cost no bytes: the
  reader rebuilds them from gds and gmx at VDS = 0 as the file codes them,
  and char_lut makes them from the same coded values (a VDS = 0 pass before
  the main sweep; those values are the ones stored), so writer and reader
  agree to the bit (tests/place.test); write_lut refuses other codes for gds
  and gmx on such a table (APEXGRID-522).
- The stored nodes past the rating (the edge fix) keep their reference
  voltages, so every row stays increasing and the query's cell corners are
  stored as before.

Difference steps: the solver leaves a few 1e-21 A of noise in ID (measured
on direct .op: second differences of HV NMOS ID at 1.3e-14 A alternate by
6e-15 S/V at 1 mV steps, against a true gdx of 1.7e-15 S/V), so in weak
inversion a 1 mV second difference in VDS is noise. The placed sweep takes
each node's drain step as sqrt(1e-11 A / ID) mV within 1..20 mV (ID from the
threshold pass at the node's VGS), and at most UT/4 exp(VDS/(8 UT)) so the
triode term's bend stays resolved; 1 mV at VDS = 0 and for the gate and
bulk. On the judge's in-plane set of HV NMOS tt -40 C this took the worst
gds from 23 % to 10 % (gdx was the slope of ln gds along VDS) and the files
2.3 KB smaller.

The sweep (lib/apexgrid/sweepp.tcl, decks/mos_dc_placed.sp) gives every
instance (one per L) its own gate and drain B-sources whose PWL tables map
the index sources (VSB, VGS, VDS indices) to the placed voltages; every
result row's gate, drain and bulk voltages are checked against the placed
ones (1 uV). The placement rules were chosen on the dense sweeps of
../shared/studies/hv-node-placement (parts 1 and 2), never on acceptance
points.

## 3. Query interpolation

Queries interpolate ID as F = ln(ID / (1 - exp(-VDS/UT))) (straight in weak
inversion, finite at VDS = 0) by cubic Hermite with its exact slopes (gm/ID
in VGS, dF/dVDS in VDS, carried across VGS by Hermite with the mixed
derivative from gmx, -gmb/ID in VSB), monotone-limited; along VGS the cubic
is taken on EKV's v = 2 ln(exp(sqrt(i)) - 1), i = ID / (n(VDS) IS), with a
specific current IS per stored VGS row, which is close to linear in VGS from
weak to strong inversion; gm as gm/ID by Hermite (slope from gmg where
stored, else the derivative of that EKV cubic; dR/dVDS from gmx); gds as ln gds by
Hermite with gmx/gds, gdx/gds and (HV) gdsb/gds (as gds itself where a cell
holds a non-positive gds); capacitances as they are by monotone cubic
(PCHIP), ln L for length. Where a file has no gmg, gm/ID on a VGS row is
the EKV cubic's slope only where the row's ln ID changes by at least 1 over
the cell: below 0.5 the ID code step (0.65 %) moves that slope by more than
2 % and gm/ID comes from PCHIP on the stored gm/ID, linear between. Along L
the stencil's end nodes take the slope of the parabola through the three
nearest nodes (MATLAB's pchip end rule) instead of the secant, and the
stencil does not reach across a kink of the model in L: the models' slope in
L jumps at a few lengths (kit facts `lkinks`, measured by
`make report-lkinks`, reports/lkinks.md; HV NMOS at 1.162 um, where
d ln ID / d ln L goes from -0.92 to -2.9), and a table with a node there
records it as a break (the HV NMOS tables). Along VSB each (VGS, VDS) plane is taken at
VGS + (gmb/gm)(VSB(k) - VSB), the path of constant ID, so the body effect
does not smear the interpolation. A point outside the valid region or the grid is
an error (APEXGRID-602/603), never an extrapolation; a point whose
interpolation cell reaches a stored point outside the valid region is
flagged `near` (its answer leans on the model beyond the rating).

On placed nodes (lib/apexgrid/queryp.tcl) the (VGS, VDS) plane is a curved
mesh: lines of equal VDS index u run across VGS at VDS = Y_u(Vk(VGS)). Along
VGS every quantity is interpolated on its u-line with the path slope d/dVGS +
P d/dVDS (P = dY_u/dVGS from ln Vk, which is pchip along VGS), which gives
it at the query's VGS on the query's own VDS nodes; then along VDS as above.
ln gds along VDS is the free cubic Hermite (no slope limiter) where the
cell's smaller ID is above 1e-14 A at the reference width (the stored slopes
are exact there, and the limiter flattens the real rise of gds near the VDS
rating), the limited one below. At a VDS = 0 node the VSB slope of F is
gdsb/gds where the file holds gdsb.

## 4. How a job runs

One ngspice session per device x corner x temperature: the deck
(decks/mos_dc.sp) loads the models once; VGS (inner) and VDS (outer) sweep in
one `.dc` through index sources and PWL B-sources (so non-uniform grids sweep
too), VSB steps in the control loop with `alter`, each L is its own instance.
Each sweep runs 21 times, with gate, drain or bulk moved by -1..3 mV through
series sources (sweep::runs), for the difference quotients of ID.
The deck runs in a scratch folder outside the repository beside a copy of the
kit's `.spiceinit`, with `PDK=ihp-sg13g2`. The run fails, with the point's
coordinates and nothing filled in, on a bad exit, any error or warning line in
the log (gmin or source stepping included), a non-finite value, a row count
other than the grid's, or a row whose node voltages are not the grid's.

apexgrid does not read `PDK`. It works with ihp-sg13g2 only, and each
ngspice run gets `PDK=ihp-sg13g2` whatever the caller's `PDK` says (for
example another kit's name). The kit's `.spiceinit` needs that value to find
its OSDI models. The caller's own `PDK` is left unchanged.

Every deck opens its `.control` block with `set num_threads=1`. This ngspice
is built with OpenMP and would otherwise run 2 threads, so `make -j8` would
run 16. The line must come before the first analysis, which is when ngspice
reads it. `ngspice::run`, the one place that starts ngspice on a deck,
refuses a deck without it (APEXGRID-312). tests/decks.test checks every
template and every deck the code writes.

The scratch folders are `$APEXGRID_SCRATCH`, or `apexgrid-<pid>` in
`$TMPDIR` (default /tmp), created only when a job runs. At exit the package
deletes the folders of the jobs that ran clean, and also the root if this
process created it and it is empty. A failed job's folder is kept, because
its error names the log in it.

Results are cached under a SHA-256 of the deck text, the content of every
model file it reads (corner library, model and parameter libraries, PSP OSDI
binary, .spiceinit) and the ngspice version, in `$APEXGRID_CACHE` (default
`~/.cache/apexgrid`); a hit skips ngspice, any change misses.

Kit facts (limits, L and W ranges, corner sections) live in tech/sg13g2/ with
the document, page or line, and the words that carry each
(tech/sg13g2/PROVENANCE.md).

## 5. Source layout

    lib/apexgrid/   the package: messages, cmdargs, kit, gates (every bound of a
                    check, declared once), fast (C loader), cache,
                    ngspice, device, grid, igrid (incomplete grid), place
                    (placed nodes and the stored points' coordinates), sweep,
                    sweepp (the sweep on placed nodes), store, interp, query,
                    queryp (the query on placed nodes), capcheck, directop
                    (.op reference), validate (acceptance and the judge),
                    cells (kit CDL), glitch (holders, slices, glitch_estimate),
                    glitchref (kit-netlist transient), table2d, liberty (CCSN),
                    bjt, bjtstore, bjtquery, bjtcheck (the npn13G2 tables),
                    mismatch (glitch_sigma, the kit's mismatch statistics),
                    nldm (char_cells, write_liberty), sta (SPEF, SDF,
                    OpenSTA runs), pathref (the path's transistor transient)
    tables/         the committed tables, one per device x corner x temperature
                    (the MOSFETs and npn13G2), with the provenance sidecars
                    (*.lut.prov) of the format-5 ones
    csrc/           C reader for ngspice raw files, the check-and-pack of
                    sweep::collect, the range coder of the table files,
                    the glitch integration kernel and the MOSFET query
                    kernel of query_lut (Tcl stubs); the Tcl
                    version stays as the reference and APEXGRID_NO_C=1
                    selects it
    decks/          SPICE deck templates
    tech/sg13g2/    kit facts with provenance
    tests/          tcltest suites (tests/all.tcl); tests/cases: inputs written here
    bench/          benchmarks; reports/: measured results (index: reports/README.md);
                    doc/: method (this file), messages, gates
    samples/        the committed Liberty sample (make sample-liberty)
    examples/       the default job (make default)
    tools/          make job and report scripts

## 6. Crosstalk on held victims (issue 5)

glitch_estimate and the holder surfaces (usage: README.md, "Crosstalk and
holder exports"). How it works:

- **Holder.** The cell's transistors (W, L, ng, model) are read from the kit's
  CDL at run time; the input state that leaves the weakest holder (fewest
  conducting devices on the output) is chosen by switch-level evaluation
  (nand2_2 held high: A = 0, B = 1). Each distinct transistor is characterised
  *as drawn* (`define_device -ng`) by the LUT engine on a holder grid (VGS
  0..1.65 V, VDS 0..1.5 V, VSB 0..0.5 V, its own L), cached like any table.
- **Slice.** The victim's node currents and its Maxwell capacitance matrix
  (self capacitances from Cdd/Cgg, couplings from Cgd; the source side of a
  device taken as Cdd and Cgd at VDS = 0) are tabulated from the LUTs over the
  output node (-0.45..VDD+0.45 V, 25 mV) and the internal node (buf_8's
  net1, nand2's stack node: ±0.4 V around its held level) or the switching
  input. A device whose VDS turns negative is evaluated with drain and source
  swapped; voltages beyond the table are clamped into its valid region
  (off devices only in the matrix). The slice is built once per holder x
  state x corner x temperature (about 1 s for a one-stage holder, 10 s for
  two nodes).
- **Integration.** C(V) dV/dt = I(V) + Cc dVagg/dt (+ the Miller injection
  of a switching input) with the wire R between holder and far end,
  adaptive Bogacki-Shampine 3(2), steps cut at every ramp corner, in C
  (csrc/glitchode.c) with the Tcl reference kept (`APEXGRID_NO_C=1`; the
  tests compare both).
- **Definitions.** -slew is the 10-90 % time of a linear ramp (full ramp
  slew/0.8) starting at 100 ps; the glitch is read at the far end of the wire;
  peak = largest deviation from the held level (signed); width50 from the first
  rising to the last falling crossing of half the peak; width_th the same
  above -threshold (default 0.1 VDD); tpeak from the aggressor's 50 % point.
  Push-out: the victim's 50 % delay (input 50 % to far end 50 %) with the
  aggressor minus without it, at -skew (aggressor 50 % minus victim input
  50 %) or the worst of -skew_sweep; one-stage holders only (APEXGRID-805).
- **Reference.** The kit's transistor netlist (sg13g2_stdcell.spice) in a full
  ngspice transient with the same network (decks/glitch_tran.sp), one session
  per holder x corner x temperature x state, `alter` per case.
- **Exports.** The surface holds per stage I(Vin, Vout) (inputs also beyond
  the rails: buf_8's net1 is pushed past VDD, and a clamped table lost 9 %
  of the peak) and the capacitances at the held state; the table2D replay
  solves its operating point from a `.nodeset` at the held state. Behavioural
  C(V) elements (`C='pwl(v(node), ...)'`) were tried beside the tables and
  dropped: ngspice crawled at 0.2 ps steps for minutes per case.

Measured (held cases, push-out, planted fault, speed, what is left out):
reports/README.md (crosstalk).

## 7. Holder-surface exporters (issue 5)

A holder surface (the DC current INTO each stage's output node over its
input and output voltages, with cout, cmiller, cin; format in
lib/apexgrid/table2d.tcl) is exported as:

- `write_table2d SURFACE -dir DIR ?-name N? ?-replay CASE?`: one XSPICE table2D file per
  stage (x = stage input voltage, y = stage output voltage) and a `.subckt`
  (ports: cell input, cell output, internal stage outputs) with, per stage,
  `a_sK in out out model` with `gain=-1` (a positive XSPICE `%i` output
  draws current out of its node, so the node receives +iout), `order=2`,
  and plain C elements. 0 is inserted into an axis that spans it (linear
  interpolation, the bilinear surface unchanged), refused otherwise
  (APEXGRID-703); inputs beyond the table are clamped; DC only. With
  -replay (dict cc cload rwire slew dir t0 tstop) it also writes replay.sp,
  the deck that replays that glitch in ngspice.
- `apexgrid::table2d::replay SURFACE CASE` (deck decks/glitch_replay.sp, one
  case per ngspice session): held input at DC, aggressor ramp through Cc to
  the far end of Rwire, its operating point started from the held state solved on the table (`.nodeset`).
- `write_ccsn_liberty SURFACE -file F ?-library NAME?`: Liberty with units
  1ns/1V/1mA/1pF and pin-based CCS noise (ccsn_first_stage on the input pin,
  ccsn_last_stage on the output pin); dc_current is the current from the
  stage INTO its output node, in mA.

tests/export.test proves the sign and node order in ngspice DC runs and reads
the Liberty back with OpenSTA and yosys (surfaces: tests/cases/synthetic_surfaces.tcl,
synthetic, not device data).

## 8. Cell timing: char_cells and write_liberty (issue 6 part A)

- Corners: typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C, fast = mos_ff
  1.32 V -40 C, from the kit's timing-corner table tech/sg13g2/corners.tcl
  (with each kit Liberty and the RC corner paired with it; provenance in
  tech/sg13g2/PROVENANCE.md). One ngspice session per cell x corner on the kit's transistor
  netlist (decks/cell_tran.sp), `alter` over the kit's own index values (read
  from the kit's Liberty at run time as axis values only, with its
  thresholds: 50 % delays, 20-80 % transitions, derate 1) with values
  inserted evenly in log where bilinear interpolation needs them: 2 slews in
  the kit's first slew cell, 1 in its last, 5 loads in its first load cell
  (`-insert_slews` / `-insert_loads`; 10 x 12 tables; why: reports/nldm_loads.md);
  other inputs at their non-controlling level.
- Pin capacitance: the charge the input source delivers over an input
  transition / VDD (rise and fall, mean written); leakage: an `op` per input
  state, `leakage_power` with `when` per state, `cell_leakage_power` the mean;
  function from the CDL's switch-level truth table; area from the kit's LEF.
- NLDM groups in Liberty's own names plus the holder's CCS-noise groups
  (holder surface, output held low, at the library's corner); limits are the
  characterised range: max_transition on inputs (the largest slew),
  min_capacitance / max_capacitance on the output (the smallest / largest load).
- Sample: samples/apexgrid_typ_4cells.lib (149 KB, two thirds of it the CCS-noise
  tables), the four holder cells at typ with the defaults above, written by
  `make -j4 sample-liberty` (one char_cells job per cell, 6 to 50 s each, then
  write_liberty; about 1 minute). tests/nldm.test compares its inv_1 with inv_1
  characterised afresh: every entry, bound 1e-6 of each entry's largest value
  (they are bit-equal), and catches a factor 2 on one table, rise/fall swapped, a
  flipped timing_sense and min/max capacitance exchanged; OpenSTA and Yosys read
  it with no warning. Regenerate it when the characterisation changes.
- tests/nldm.test (CI sample: inv_1 at typ with the inserted values, afresh;
  nand2_1 and buf_1 beside it for ABC; 78 s): OpenSTA reads the libraries
  with no warning, Yosys imports one and ABC maps a 4-bit adder on it (ABC
  refuses fewer than three cell classes), tables within 5 % of direct
  transients off the grid (interior points and the inserted cells), and four
  planted faults caught on value (rise/fall swapped, time unit off by 1000, wrong timing_sense, an NMOS
  length doubled in a run-time copy of the netlist).

Measured against the kit and against direct transients, and why the values
are inserted: reports/README.md (cell timing), reports/nldm.md,
reports/nldm_loads.md.

## 9. SPEF, SDF and the timed path (issue 6 part B)

Design: tests/cases/xtalk_path.v (this project's): the path A -> u1 buf_8 ->
u2 nand2_2 (B = EN) -> u3 inv_4 -> u4 inv_1 -> **vic** -> u5 inv_4 -> u6 buf_8
-> Y, and the aggressor AGGIN -> ua buf_8 -> **agg** -> ub inv_1 -> AGGOUT.

- `write_spef -design FILE.v -file OUT.spef ?-coupling {VICTIM AGGRESSOR CC ..}? ?-ground {NET C ..}? ?-res {NET R ..}?`
  (F and ohm in Tcl): IEEE 1481-1998 SPEF, units 1 NS / 1 FF / 1 OHM / 1 HENRY,
  *PORTS, one *D_NET per net with *CONN (*P ports, *I inst:pin with *D cell),
  *CAP and *RES. Each net is a star: driver -> NET:1 -> each load, R/2 per
  branch (10 ohm per net unless -res); ground and coupling caps sit on NET:1;
  a coupling cap is written in both nets (total cap of a *D_NET includes it).
  No *NAME_MAP.
- `write_sdf -design FILE.v -file OUT.sdf -delays DICT ?-pushout {INST PIN {RISE FALL}}?`:
  SDF 3.0 (TIMESCALE 1ns, (v:v:v) triples). DICT is
  `cells {INST {{FROM TO RISE FALL} ..}} nets {{FROM TO RISE FALL} ..}` in ns
  (nets become INTERCONNECT in a top-level CELL). -pushout adds RISE to the
  rise delay and FALL to the fall delay of every IOPATH of INST ending on PIN;
  no other delay is changed. "rise" is the output edge of the victim driver.
- `sta_arc_delays -liberty L -design V ?-spef S? ?-sdc F? ?-input_transition NS?`:
  OpenSTA's own arc delays (its write_sdf, parsed) as that DICT. -sdc is read
  with read_sdc (apexgrid reads it too, in a safe interpreter that takes only
  create_clock, set_input_delay, set_output_delay, set_input_transition,
  set_load, set_max_transition, set_max_capacitance: anything else is
  APEXGRID-960); -input_transition, given, is set after it; without either
  the input transition is 0.05 ns.
- The path check's constraints: tests/cases/xtalk_path.sdc (virtual clock
  vclk 10 ns, input and output delays 0, input transition 0.0375 ns = the
  check's 50 ps 10-90 % ramp in 20-80 % thresholds, no load on the outputs),
  read by tools/path_report.tcl and tests/sta_files.test; path_report refuses
  a Liberty whose thresholds turn the ramp into another transition
  (APEXGRID-961).
- `apexgrid::sta::pushout HOLDER CC CLOAD RWIRE SLEW CORNER TEMP SKEWS`:
  glitch_estimate -victim_switching rise and fall, worst over SKEWS, in ns
  (its figures for the test design: reports/README.md, timed path).
- OpenSTA runs (`apexgrid::sta::run`) fail on any line naming a warning or
  error (APEXGRID-957). Messages 950-959, layer sta.

tests/sta_files.test: OpenSTA reads every SPEF and SDF written with no
warning/error line; SPEF round trip (wire cap of vic 16 fF = 10 + Cc 6, agg
14 fF; 10 / 8 fF without -coupling; no unannotated driver); SDF round trip
(report_dcalc's "Annotated value" of u4 A->Y is the given delay plus the
push-out, both edges, to 2e-6 ns); planted fault: push-out rise/fall swapped
is caught on value. These tests read the kit's typ Liberty ONLY as the STA
library to link the design; the cell delays they give write_sdf are synthetic.

tests/sta_setup.test (under a second, no ngspice) checks the set-up against
its sources, read at run time: the corner table's PVT against each kit
Liberty's header; the thresholds, slew derate and PVT apexgrid writes
(the sample, and write_liberty's header at every corner) against the kit's;
the SDC's input transition and any load or limit against the kit's index
ranges and limits; the limits the sample writes against the kit's; the
table's wire R and C against $FLOW_HOME/platforms/ihp-sg13g2/setRC.tcl (in
the kit Liberty's units: 2.07259 ohm/um, 0.173072 fF/um) and the kit's
OpenRCX max/nom/min rules, slow paired with the high-RC corner and fast with
the low. Planted faults are caught: a wrong temperature, a changed
threshold, an SDC transition or load out of range, a limit over the kit's,
the RC pair swapped, an R unit slip (x1000); each bound has cases just past
it (found) and just inside (passing) on both sides.

`make report-path` (reports/path.md, tools/path_report.tcl ?LIB?): the path in
OpenSTA against a transistor-level ngspice transient of the same netlist and
SPEF R/C (decks/path_tran.sp, one session, 30 cases). The default Liberty is
our own typ library of the four cells (build/nldm/apexgrid_typ_4cells.lib,
written by tools/typ_library.tcl from the `make report-nldm` jobs' data;
`LIBERTY=...` for another). `make report-path-slow` / `report-path-fast` run
the same path with our slow and fast libraries (reports/path_slow.md,
reports/path_fast.md). Measured figures: reports/README.md (timed path).

## 10. Bipolar tables: npn13G2 (issue 7)

- **Models.** `define_device` accepts `npn13G2` only; it names the kit's
  other npn13G2 subcircuits (`npn13G2_5t`, `npn13G2l`, `npn13G2l_5t`,
  `npn13G2v`, `npn13G2v_5t`) when it refuses them (APEXGRID-1000). The
  device is the kit's four-pin VBIC subcircuit with E and bn at ground,
  self-heating on as shipped, through `cornerHBT.lib` (`hbt_typ`,
  `hbt_bcs`, `hbt_wcs`).
- **Size.** Nx emitters of 0.07 x 0.90 um (1..10, whole numbers). The kit
  scales its parameters with Nx itself (saturation currents and cjc by Nx,
  cje by Nx^0.975, cjcp by Nx^0.8, resistances by 1/Nx, rth by Nx^-0.9), and
  self-heating does not scale, so IC/Nx at a fixed bias is not constant
  (measured, typ 27 C, VBE 0.96 V, VCE 1.6 V: 14 % more per emitter at Nx 10
  than at Nx 1). Each Nx of the grid is a plane of its own; a whole Nx between
  planes is interpolated per emitter in ln Nx (ten planes measured no better
  than the five of the committed tables).
- **Stored** (SI, terminal): IC, IB; gm = dIC/dVBE, gpi = dIB/dVBE, go =
  dIC/dVCE and gu = dIB/dVCE (kept, as gmb is for the MOSFETs, because it
  is IB's VCE derivative) as central differences of the DC solutions (0.5 mV,
  5 mV: checked against the exact isothermal .ac within 0.01 % for gm and
  0.4 % for go above the floor); cpi = cbe + cbex + cbeo and cmu = cbc +
  cbcx + cbep + cbco from VBIC's operating point and the model's overlaps,
  every component of every point checked non-negative (APEXGRID-1006).
  Derived at query: beta = IC/IB, fT = gm / (2 pi (cpi + cmu)).
- **Incomplete grid.** VCB = VCE - VBE within [-0.56, 3.8] V: 3.8 V is the
  spec's minimum BVCBO; -0.56 V is derived, the most forward base-collector
  bias inside the model header's valid box (vbe 0.96 V at vce 0.4 V), see
  tech/sg13g2/PROVENANCE.md. VCE is at most the kit's 1.6 V, VBE at most
  the model's valid 0.96 V. One offset per VCE row, the edge fix, the same
  file coding as the MOSFETs (format `apexgrid-hbt 1`, header with the
  constraint's provenance, the definitions and how the job ran). A query
  beyond the model's stated current range (3 mA per emitter) is flagged
  `ic_range`.
- **Interpolation.** ln IC and IB/IC (IB changes sign where avalanche
  current exceeds base recombination: -40 C and high VCE, 125 C and low VBE)
  by cubic Hermite with the stored derivatives; the conductances as ratios
  to IC and the capacitances as logarithms by monotone cubics.
- **How a job runs.** No .op and no .ac: ngspice 45's VBIC starts every cold
  operating point at a junction voltage computed with the nominal IS at the
  device temperature (1.21 V at 125 C), so above about 57 C every cold start
  diverges (measured: 55 C clean, 60 C not) and needs gmin stepping, and at
  125 C some fail every fallback. And below the thermal pole (~30 MHz) the
  .ac of the self-heating model disagrees with the DC derivative (typ 27 C,
  VBE 0.8 V, VCE 1 V, Nx 1: gm 4.18 mS at 1 Hz, 4.59 mS by central difference
  of .op, 4.38 mS isothermal; with selft=0 all agree), so Newton converges
  poorly with its thermal coupling at 125 C. The job is therefore a DC
  continuation (decks/hbt_dc.sp): a serpentine path through the stored
  points, one .dc over an index source, five passes (the points and their
  central-difference neighbours, one session each, offset by series
  sources), one deck per Nx, tolerances reltol 1e-9, abstol 1e-14, vntol
  1e-9; and a second path through the same points in the other direction
  from another start, which must agree at every point and neighbour to
  1e-6 (measured spread about 1e-8; APEXGRID-1012). Only the VBIC cold-start
  fallback lines are let through in these decks (lib/apexgrid/bjt.tcl lists
  them; any other warning or error fails the run), and a run that ngspice
  aborts is repeated from another cold start or on a finer path, up to ten
  variants; nothing from a failed run is kept. The header records the
  cold starts that needed gmin stepping and the variants used (50 to 52 at
  125 C, none at -40 and 27 C).

Measured (tables, acceptance, current floor, .ac check, tests/hbt.test):
reports/README.md (bipolar tables).

## 11. Mismatch of the glitch peak (issue 7)

- **The kit's statistics, read at run time** (lib/apexgrid/mismatch.tcl): section
  `mos_<corner>_mismatch` of cornerMOSlv.lib (its corner `.param` lines checked equal to `mos_<corner>`'s),
  the `_mm` values of the sigma file it includes (sg13g2_moslv_mismatch.lib) and every
  `agauss(NOMINAL, SIGMA, ..)` of the MOS subcircuits of the model file it includes
  (sg13g2_moslv_mod_mismatch.lib), as text, checked identical in every `.if` branch and named by the
  `_mm` name SIGMA uses. SIGMA is evaluated with the subcircuit's own w (total), l, m:
  delvto and factuo as `_mm/sqrt(m*l*w*1e12)`, dw and dl absolute (4 nm, 2 nm), as the kit writes them.
  Checked against the kit's own agauss draws (400 instances per holder transistor, drawn by ngspice):
  all 40 parsed sigmas inside the 99.9 % interval.
- **The shift in the device.** A derived copy of the kit's mismatch subcircuits (renamed `<model>_mm`,
  each agauss replaced by `NOMINAL + mm_<param>`, an instance parameter) is written at run time under
  the cache folder; `define_device -shift` characterises a device on it (cached by deck hash like every
  table; with zero shifts it gives the kit's nominal table bit for bit). glitch_estimate's holder takes
  per-transistor shifts (`apexgrid::mismatch::with_shifts`), so the LUT engine characterises the
  shifted transistor and the slice is built from it.
- **glitch_sigma** (../shared/seeds/002 equations (1)-(2)): sigma^2 = sum over transistors and kit
  parameters of (dPeak/dp x sigma_p)^2, each derivative a central difference of glitch_estimate at
  +-1 sigma_p.
- **Reference**: 100-sample Monte Carlo, seed 20250607 (splitmix64 + Box-Muller in Tcl, one stream per
  cell and sample), each sample's per-transistor draws x the kit's sigmas written into its own deck
  (decks/mismatch_tran.sp: the kit's transistor netlist of the cell on the derived subcircuit, the
  glitchref network, reltol 1e-5); sigma's 95 % interval from chi-square with 99 degrees of freedom.

write_lut refuses a shifted device (APEXGRID-877: the table file has no field
for the shifts).

Measured (the Pelgrom sum against the Monte Carlo, the largest terms,
tests/mismatch.test, what is left open): reports/README.md (mismatch).
