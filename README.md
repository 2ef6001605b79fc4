# apex-grid

A characteriser for the open IHP SG13G2 process, written in Tcl 8.6 (package
`apexgrid`), driving ngspice 45 in batch mode. It builds device look-up tables
for sg13_lv_nmos/pmos and sg13_hv_nmos/pmos over VGS, VDS, VSB and L at every
MOS process corner (mos_tt, ss, ff, sf, fs) and at -40, 27 and 125 C, with
every point checked and every number from its own ngspice runs.

## Set-up on a fresh machine

Needs the IHP kit in `$PDK_ROOT/ihp-sg13g2` and `ngspice` on PATH (both on the
`chip` machines), Tcl 8.6 with its headers, tcllib and gcc:

    apt-get update && apt-get install -y tcl8.6 tcl8.6-dev tcllib gcc make

Then the two commands of the contract:

    make c default     # builds the C reader, characterises sg13_lv_nmos at mos_tt, 27 C on a small grid, prints gm/ID figures
    make test          # the test suite; ends with "N passed, N failed"

`make -j tables` runs all 60 device x corner x temperature jobs on the small
default grid (build/tables/, not committed). `make bench` prints the
char_lut-against-bare-ngspice benchmark, `make report-caps` regenerates
reports/cap_check.md, `make messages` regenerates doc/messages.md.

## Use

    lappend auto_path /path/to/apex-grid/lib
    package require apexgrid
    namespace import apexgrid::*
    define_device n -model sg13_lv_nmos -wref 1e-6
    define_grid n -vgs [grid_vector -from 0 -to 1.5 -step 0.025] \
        -vds [grid_vector -from 0 -to 1.5 -n 31 -power 2] -vsb {0 0.3 0.6} -l {0.13e-6 1e-6}
    char_lut n -corner tt -temp 27
    write_lut n -corner tt -temp 27 -file n_tt_27.raw
    read_lut -file n_tt_27.raw

Commands: `define_device`, `define_grid`, `grid_vector`, `char_lut`,
`write_lut`, `read_lut` (each prints its usage in its error messages; every
error is numbered, see doc/messages.md).

Conventions:

- **Polarity.** Tables hold magnitudes in the device's conducting direction.
  For NMOS the grid is (VGS, VDS, VSB); for PMOS the same names mean
  (VSG, VSD, VBS), and ID, gm, gds are positive when it conducts.
- **Reference width** is given with `-wref`, ng = 1; the kit's subcircuit
  computes AS/AD/PS/PD from W.
- **Units** SI inside and in the files: V, m, A, S, F.
- **ID** is PSP's channel current `ids` (drain terminal current less gate and
  junction leakage). Capacitances are totals: Cgg = cgg + cgsol + cgdol +
  cgbov, Cgd = cgd + cgdol, Cdd = cdd + cgdol + cjd, proved against .ac in
  reports/cap_check.md.
- **Temperature** -40..125 C; 150 C only with `-extrapolate`, and such tables
  carry the flag `model extrapolation` in their header.

## How a job runs

One ngspice session per device x corner x temperature: the deck
(decks/mos_dc.sp) loads the models once; VGS (inner) and VDS (outer) sweep in
one `.dc` through index sources and PWL B-sources (so non-uniform grids sweep
too), VSB steps in the control loop with `alter`, each L is its own instance.
The deck runs in a scratch folder outside the repository beside a copy of the
kit's `.spiceinit`, with `PDK=ihp-sg13g2`. The run fails, with the point's
coordinates and nothing filled in, on a bad exit, any error or warning line in
the log (gmin or source stepping included), a non-finite value, a row count
other than the grid's, or a row whose node voltages are not the grid's.

Results are cached under a SHA-256 of the deck text, the content of every
model file it reads (corner library, model and parameter libraries, PSP OSDI
binary, .spiceinit) and the ngspice version, in `$APEXGRID_CACHE` (default
`~/.cache/apexgrid`); a hit skips ngspice, any change misses.

Kit facts (limits, L and W ranges, corner sections) live in tech/sg13g2/ with
the document, page or line, and the words that carry each
(tech/sg13g2/PROVENANCE.md).

## Layout

    lib/apexgrid/   the package: messages, cmdargs, kit, fast (C loader), cache,
                    ngspice, device, grid, sweep, store, capcheck
    csrc/           C reader for ngspice raw files (Tcl stubs); the Tcl version
                    stays as the reference and APEXGRID_NO_C=1 selects it
    decks/          SPICE deck templates
    tech/sg13g2/    kit facts with provenance
    tests/          tcltest suites (tests/all.tcl); tests/cases: inputs written here
    bench/          benchmarks; reports/: measured results; doc/: messages
    tools/          make job and report scripts

## Measured (see reports/)

- Capacitance sums against .ac (24 points per device): LV devices within
  0.001%; HV Cgg, Cgd within 0.35%; HV Cdd up to 2.5% off (reported, with the
  measured reason, in reports/cap_check.md).
- char_lut against bare ngspice on a 24,025-point job: see reports/bench_char.md.

## Packages

tcllib comes from Debian's `tcllib` (the cache hashes through coreutils'
`sha256sum`, because tcllib's pure-Tcl sha256 runs at about 0.5 MB/s and the
PSP OSDI binary is 0.8 MB). No Python anywhere in the product.
