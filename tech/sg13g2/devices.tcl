# Device table of the IHP SG13G2 kit (0.3.0) as the ngspice models define it.
# Sourced inside apexgrid::kit; only kit_device calls. Paths are relative to
# $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice.
#
# Provenance:
#  - subcircuit names, their inner PSP instance (N<subckt>) and the parameter
#    file they include: models/sg13g2_moslv_mod.lib lines 66-153 (nmos),
#    155-241 (pmos); models/sg13g2_moshv_mod.lib lines 66-153, 155-.
#  - corner sections mos_tt/ss/ff/sf/fs: models/cornerMOSlv.lib lines 74, 209,
#    299, 389, 479; models/cornerMOShv.lib lines 75, 228, 330, 432, 534.
#  - PSP 103.6 compiled for ngspice: osdi/psp103.osdi, loaded by the kit's
#    .spiceinit.
#  - ng=1 is the reference; as/ad/ps/pd are computed by the subcircuit from w
#    (z1 = 0.34 um, z2 = 0.38 um), so junction capacitances scale with W.

kit_device sg13_lv_nmos {
    polarity n family lv
    corner_lib models/cornerMOSlv.lib
    model_files {models/cornerMOSlv.lib models/sg13g2_moslv_mod.lib models/sg13g2_moslv_parm.lib osdi/psp103.osdi}
    inner nsg13_lv_nmos
}
kit_device sg13_lv_pmos {
    polarity p family lv
    corner_lib models/cornerMOSlv.lib
    model_files {models/cornerMOSlv.lib models/sg13g2_moslv_mod.lib models/sg13g2_moslv_parm.lib osdi/psp103.osdi}
    inner nsg13_lv_pmos
}
kit_device sg13_hv_nmos {
    polarity n family hv
    corner_lib models/cornerMOShv.lib
    model_files {models/cornerMOShv.lib models/sg13g2_moshv_mod.lib models/sg13g2_moshv_parm.lib osdi/psp103.osdi}
    inner nsg13_hv_nmos
}
kit_device sg13_hv_pmos {
    polarity p family hv
    corner_lib models/cornerMOShv.lib
    model_files {models/cornerMOShv.lib models/sg13g2_moshv_mod.lib models/sg13g2_moshv_parm.lib osdi/psp103.osdi}
    inner nsg13_hv_pmos
}

# Process corners of the MOS corner files (section name = mos_<corner>).
kit_corners mos {tt ss ff sf fs}

# The bipolar device (issue 7): the kit's four-terminal VBIC subcircuit
# npn13G2 (c b e bn), models/sg13g2_hbt_mod.lib lines 41-144, included by
# each section of models/cornerHBT.lib (hbt_typ line 19, hbt_bcs line 86,
# hbt_wcs line 130; the _mismatch and _stat sections are not corners).
# Size: Nx emitters of 0.07 x 0.90 um (line 26, Nx = 1..10, line 36); the
# subcircuit scales the VBIC parameters with Nx itself (is, ibei, cjc, ikf by
# Nx; cje and cbeo by Nx^0.975; cjcp by Nx^0.8; re, rcx, rci by 1/Nx; rbx,
# rbi by Nx^-0.95; rth by Nx^-0.9; cth by Nx^0.95), self-heating on
# (selft=1, line 45). VBIC is built into ngspice (no OSDI file).
# variants: the kit's other npn13G2 subcircuits, recognised and refused.
kit_device npn13G2 {
    kind bjt polarity n family hbt
    corner_lib models/cornerHBT.lib
    model_files {models/cornerHBT.lib models/sg13g2_hbt_mod.lib}
    inner qnpn13g2
    variants {npn13G2_5t npn13G2l npn13G2l_5t npn13G2v npn13G2v_5t}
}
kit_corners hbt {typ bcs wcs}
