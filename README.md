# apex-grid

A characteriser for the open IHP SG13G2 process, written in Tcl 8.6 (package
`apexgrid`), driving ngspice 45 in batch mode. It builds device look-up tables
for sg13_lv_nmos/pmos and sg13_hv_nmos/pmos over VGS, VDS, VSB and L at every
MOS process corner (mos_tt, ss, ff, sf, fs) and at -40, 27 and 125 C, with
every point checked and every number from its own ngspice runs. It also
tabulates the npn13G2 bipolar, estimates crosstalk glitches (and their sigma
from the kit's mismatch) on victims held by kit cells, exports holder
surfaces, characterises cells into Liberty and writes SPEF and SDF for OpenSTA.

This is the user's guide. How things are computed: doc/method.md. Measured
figures: reports/README.md. Figures not met: GAPS.md.

## Set-up on a fresh machine

Needs the IHP kit in `$PDK_ROOT/ihp-sg13g2` (default /opt/pdk) and `ngspice`,
`sta` (OpenSTA) and `yosys` on PATH (all on the `chip` machines). The two
commands of the contract each bring the rest themselves (tools/deps.sh
installs the Debian packages tcl8.6, tcl8.6-dev, tcllib, gcc and make when
missing, then `make c` builds the C kernels):

    make default       # characterises sg13_lv_nmos at mos_tt, 27 C on a small grid, prints gm/ID figures
    make test          # the test suite; prints GAPS.md, ends with "N passed, N failed"

Nothing in the suite is skipped: a test whose tool (ngspice, sta, yosys, the
C kernel) is missing fails and names it. The report targets that draw also
install gnuplot-nox. **GAPS.md** lists every figure measured outside its
bound (or not yet measured); no release is tagged while it holds a row.

tcllib comes from Debian's `tcllib` (the cache hashes through coreutils'
`sha256sum`, because tcllib's pure-Tcl sha256 runs at about 0.5 MB/s and the
PSP OSDI binary is 0.8 MB). No Python anywhere in the product.

## Use

    lappend auto_path /path/to/apex-grid/lib
    package require apexgrid
    namespace import apexgrid::*

Device tables:

    define_device n -model sg13_lv_nmos -wref 1e-6
    define_grid n -vgs [grid_vector -from 0 -to 1.5 -step 0.025] \
        -vds [grid_vector -from 0 -to 1.5 -n 31 -power 2] -vsb {0 0.3 0.6} -l {0.13e-6 1e-6}
    define_constraint n -vgb {-1.65 1.65} -vdb 1.5      ;# optional: the kit's ratings by default
    define_grid n ... -place {vgs vds}                  ;# optional: placed nodes (below)
    char_lut n -corner tt -temp 27
    write_lut n -corner tt -temp 27 -file n_tt_27.lut   ;# and n_tt_27.lut.prov, its provenance; -format raw: every point as text
    read_lut -file tables/sg13_lv_nmos_tt_27.lut        ;# or a library from make libs
    query_lut sg13_lv_nmos -corner tt -temp 27 -vgs {0.5 0.6} -vds {0.6 0.6} -vsb {0 0.2} -l {0.2e-6 1e-6} -w 2e-6
    lookup_gmid sg13_lv_nmos -corner tt -temp 27 -gmid 15 -l 0.5e-6 -vds 0.6 -vsb 0

Bipolar tables (npn13G2):

    define_device q -model npn13G2               ;# no -wref: the size is Nx, a grid dimension
    define_grid q -vbe [grid_vector -from 0.5 -to 0.96 -step 0.01] \
        -vce [grid_vector -from 0.1 -to 1.6 -n 60 -power 1.25] -nx {1 2 4 6 10}
    define_constraint q -vcb {-0.56 3.8}         ;# optional: the kit's limits by default
    char_lut q -corner typ -temp 27              ;# typ|bcs|wcs = cornerHBT.lib hbt_typ/bcs/wcs; -40..125 C
    write_lut q -corner typ -temp 27 -file q.lut
    read_lut -file tables/npn13G2_typ_27.lut
    query_lut npn13G2 -corner typ -temp 27 -vbe {0.8 0.85} -vce {1.2 1.2} -nx {3 3}
    ;# -> ic ib gm gpi go cpi cmu beta ft flag (-param picks; gu on request)

Crosstalk and holder exports:

    glitch_estimate -holder sg13g2_inv_1 -state low -cc 20e-15 -cload 20e-15 -slew 50e-12 -corner ss -temp 125
    ;# -> peak 0.4031 tpeak 3.125e-11 width50 9.311e-11 width_th 1.388e-10 v0 4.523e-07   (V, s; add -waveform for t y z w)
    glitch_estimate -holder sg13g2_inv_1 -victim_switching rise -skew_sweep {0 50e-12 100e-12} -cc 10e-15 -cload 20e-15 -slew 50e-12 -corner ss -temp 125
    ;# -> delay delay_quiet pushout skew (the worst of the sweep)
    set s [apexgrid::glitch::surface sg13g2_buf_8 low ss 125]
    write_table2d $s -dir out/        ;# XSPICE table2D per stage + .inc with the capacitances
    write_ccsn_liberty $s -file out/buf8.lib

Cells and Liberty:

    char_cells -cells {sg13g2_inv_1 sg13g2_inv_4 sg13g2_nand2_2 sg13g2_buf_8} -corner typ   ;# typ|slow|fast
    write_liberty -file apexgrid_typ.lib -library apexgrid_typ ?-corner C? ?-ccsn 0|1?

SPEF, SDF and STA (the test design tests/cases/xtalk_path.v; F, ohm, s in
Tcl; delays in ns):

    set v tests/cases/xtalk_path.v
    write_spef -design $v -file path.spef -coupling {vic agg 6e-15} -ground {vic 10e-15 agg 8e-15} -res {vic 100}
    set d [sta_arc_delays -liberty apexgrid_typ.lib -design $v -spef path.spef -sdc tests/cases/xtalk_path.sdc]
    set po [apexgrid::sta::pushout sg13g2_inv_1 6e-15 10e-15 50 50e-12 tt 27 {0 50e-12 100e-12}]
    write_sdf -design $v -file path.sdf -delays $d -pushout [list u4 Y [list [dict get $po rise] [dict get $po fall]]]

Mismatch:

    glitch_sigma -holder sg13g2_inv_1 -state low -cc 20e-15 -cload 20e-15 -slew 200e-12 -corner tt -temp 27
    ;# -> peak 0.1041 sigma 0.00285 step 1 terms {{device MN0 param delvto sigma_param 0.01257 dpeak 0.178 contrib 0.00224 ..} ..}
    ;#    options: -rwire -vdd as glitch_estimate; -step K (sigmas, default 1); -params {delvto ..}; -devices {MN0 ..}
    define_device n1 -model sg13_lv_nmos -wref 0.74e-6 -shift {delvto 0.0126}   ;# one shifted device for char_lut

## Commands

Each prints its usage in its error messages; every error is numbered, see
doc/messages.md.

- Devices and grids: `define_device`, `define_grid`, `grid_vector`, `define_constraint`.
- Tables: `char_lut`, `write_lut`, `read_lut`, `query_lut`, `lookup_gmid`.
- Crosstalk: `glitch_estimate`, `glitch_sigma`; exports `write_table2d`, `write_ccsn_liberty`.
- Cells: `char_cells`, `write_liberty`.
- Timing files: `write_spef`, `write_sdf`, `sta_arc_delays`.

## Conventions

- **Polarity.** Tables hold magnitudes in the device's conducting direction:
  for PMOS, VGS, VDS, VSB mean VSG, VSD, VBS, and ID, gm, gds are positive
  when it conducts.
- **Units** SI inside and in the table files: V, m, A, S, F; Liberty, SPEF
  and SDF use their own (ns, pF, fF, ohm; doc/method.md).
- **Reference width and fingers.** A table holds one finger of `-wref`
  (ng = 1); `query_lut -w` scales by whole fingers (W a multiple of wref).
  The kit's W range (0.15-10 um LV, 0.30-10 um HV) bounds one finger, W/ng:
  `-wref 11e-6 -ng 11` is accepted, one finger of 10.01 um is refused
  (APEXGRID-205). Another finger width needs its own table.
- **Temperature** -40..125 C (the kit facts tmin, tmax); 150 C only with
  `-extrapolate`, and such tables carry the flag `model extrapolation`.
- **Placed nodes** (`define_grid -place {vgs vds}`, table format 5): VGS
  nodes densest around each (VSB, L) plane's threshold, VDS nodes around
  each VGS node's knee (doc/method.md). The ratings cut the reference axes
  as for an unplaced table (same offset array and counts); the placed nodes
  spread only between the first and the last node the rating keeps, and
  the stored nodes past it keep their reference voltages. Such a table is
  written as format lut only.
- **Queries** never extrapolate: a point outside the valid region or the grid
  is an error (APEXGRID-602/603); one leaning on points beyond the rating is
  flagged `near`.
- **PDK.** apexgrid works with ihp-sg13g2 only, found in
  `$PDK_ROOT/ihp-sg13g2` (APEXGRID-200/201 when not). It does not read
  `PDK`: each ngspice run gets `PDK=ihp-sg13g2` whatever the caller's says
  (say `PDK=nokit`); the caller's own `PDK` is left unchanged.
- **One ngspice thread.** Every deck sets `num_threads=1` (else `make -j8`
  would run 16 threads); a deck without it is refused (APEXGRID-312).
- **Scratch and cache.** Jobs run in `$APEXGRID_SCRATCH` or
  `$TMPDIR/apexgrid-<pid>`, deleted when clean, kept when a job fails (its
  error names the log). Results are cached in `$APEXGRID_CACHE` (default
  `~/.cache/apexgrid`). `APEXGRID_NO_C=1` selects the Tcl reference kernels.
- **Errors** are numbered (doc/messages.md); every bound of a check is a
  gate in doc/gates.md (a value equal to the bound passes).

Definitions of ID, gm, gds and the capacitances, and the stored derivatives:
doc/method.md, section 1.

## Make targets

| target | does | writes |
| --- | --- | --- |
| `default` | the default job: sg13_lv_nmos, mos_tt, 27 C, small grid | build/tables/ (raw table) |
| `test` | the test suite, then GAPS.md | |
| `c` | builds the C kernels (after `deps`) | build/libapexgrid_c.so |
| `-j tables` | 60 device x corner x temperature jobs, each under 50 KB (three on placed nodes: committed_choice) | tables/*.lut, *.lut.prov |
| `libs` | one library per device (not committed) | build/lib/ |
| `-j hbt-tables` | npn13G2 at 3 corners x 3 temperatures | tables/npn13G2_*.lut |
| `-j4 sample-liberty` | the four holder cells at typ | samples/apexgrid_typ_4cells.lib |
| `report-accept` | tables against direct ngspice .op | reports/acceptance.md |
| `report-grids` | bytes against accuracy | reports/grid_tradeoff.md |
| `report-formulas` | point counts, equations (13), (14) | reports/formulas.md |
| `report-caps` | capacitances against .ac | reports/cap_check.md |
| `report-lkinks` | lengths where the models bend sharply in L | reports/lkinks.md |
| `-j report-hv-budget` | what the 5 % bound costs on the HV tables | reports/hv_budget.md |
| `-j3 judge-ref` | the judge's reference sets (4000 points, seed 11) | build/judge/ |
| `-j3 report-format5` (`F5CHOICES="T ..."`) | grid choices of the format-5 study: bytes, acceptance and the judge | reports/format5.md |
| `bench`, `bench-query` | char_lut overhead, query speed | reports/bench_char.md, bench_query.md |
| `bench-query-placed` | query speed on placed tables, C against Tcl | reports/bench_query_placed.md |
| `-j report-glitch` | crosstalk against transistor transients (about an hour at -j8) | reports/glitch.md |
| `bench-glitch` | glitch_estimate speed | reports/bench_glitch.md |
| `-j8 report-nldm`, `-j8 report-nldm-loads` | Liberty tables against the kit and transients | reports/nldm.md, nldm_loads.md |
| `report-path`, `report-path-slow`, `report-path-fast` | the timed path in OpenSTA against a transient | reports/path.md, path_slow.md, path_fast.md |
| `report-hbt-accept`, `report-hbt-caps` | npn13G2 tables against ngspice and .ac | reports/hbt_acceptance.md, hbt_cap_check.md |
| `-j report-mismatch` | sigma of the glitch peak: Pelgrom sum against a 100-sample Monte Carlo | reports/mismatch.md |
| `messages`, `gates` | the error list; every bound of a check, and the kit ratings | doc/messages.md, doc/gates.md |
| `clean` | removes build/ | |

## Layout

    lib/apexgrid/   the package (one file per subject; doc/method.md, section 5)
    tables/         the committed tables, one per device x corner x temperature
    csrc/           C kernels (raw reader, packing, range coder, glitch integration, query)
    decks/          SPICE deck templates
    tech/sg13g2/    kit facts with provenance (tech/sg13g2/PROVENANCE.md)
    samples/        the committed Liberty sample
    examples/       the default job
    tests/          tcltest suites (tests/all.tcl); tests/cases: inputs written here
    bench/          benchmarks
    tools/          make job and report scripts
    doc/            method.md, messages.md, gates.md
    reports/        measured results; index and headline figures in reports/README.md

## Further reading

- doc/method.md: the incomplete-grid store and its file format, query
  interpolation, how a job runs, crosstalk, exporters, cell timing, SPEF and
  SDF, bipolar tables, mismatch.
- reports/README.md: every report, and the headline figures per subject.
- GAPS.md: the figures not met.
- ../shared/seeds/INDEX.md: the reference documents the method cites.
