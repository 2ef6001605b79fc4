# The small default grid of the make jobs and the README's example: 0 to the
# kit's VGS and VDS limits in 16 steps, VSB 0 to half its limit in 4, and
# four lengths from the minimum. Reference width 1 um.
proc default_grid {model} {
    apexgrid::define_device $model -model $model -wref 1e-6
    set vg [apexgrid::kit::fact $model vgs_max]
    set vd [apexgrid::kit::fact $model vds_max]
    set vb [apexgrid::kit::fact $model vsb_max]
    set lmin [apexgrid::kit::fact $model lmin]
    apexgrid::define_grid $model \
        -vgs [apexgrid::grid_vector -from 0 -to $vg -n 17] \
        -vds [apexgrid::grid_vector -from 0 -to $vd -n 17] \
        -vsb [apexgrid::grid_vector -from 0 -to [expr {$vb / 2}] -n 4] \
        -l [list $lmin [expr {2 * $lmin}] 1e-6 4e-6]
}
