# The acceptance sample CI runs afresh (tests/accept.test): device, corners
# and temperatures characterised on the committed table grid, the number of
# query points, their seed, and the width in fingers of the reference width.
set sample {
    device sg13_lv_nmos
    runs {tt 27 tt 125 tt -40}
    points 60
    seed 11
    fingers 2
}
