* apexgrid job @JOB@: DC sweep of @MODEL@ (@POLARITY@MOS) on placed nodes, @SECTION@, @TEMP@ C
* Reference width @WREF@ m, ng=@NG@, one instance per channel length (xm0..),
* each with its own gate and drain: the nodes' voltages depend on the plane
* (VSB index kk, L) and, for VDS, on the VGS node, so every instance's gate
* and drain are B-sources reading the index sources (ii VGS inner, jj VDS
* outer, kk VSB set per VSB value with alter) through PWL tables. Vgx and Vdx
* hold the few-millivolt moves of the difference quotients, Vb the bulk.
* For PMOS the gate and drain go negative and the bulk positive.
.lib @CORNERLIB@ @SECTION@
.temp @TEMP@
Vi ii 0 0
Vj jj 0 0
Vk kk 0 0
Vgx gx 0 0
Vdx dx 0 0
Vs s 0 0
Vb b 0 0
@INSTANCES@
.control
set num_threads=1
set filetype=binary
save @SAVES@
@SWEEPS@
.endc
.end
