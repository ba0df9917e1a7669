* gm/ID sweep of one device, a template filled by gmid/gmid.py
.lib ${lib} ${section}
.temp ${temp}

* DEVICE AND BIASES
* PMOS source and bulk at vdd, so every quantity prints as a magnitude
XM1 d g s b ${device} w=${w}u l=${l}u as=${as} ad=${ad} ps=${ps} pd=${pd}
VS s 0 ${vsrc}
VB b 0 ${vsrc}
VD d 0 ${vdrain}
VG g 0 ${vsrc}

* SWEEP
* |Vgs| at |Vds| = vdd/2 and Vsb = 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(g) v(s) @n.xm1.n${device}[ids] @n.xm1.n${device}[gm] @n.xm1.n${device}[gds] @n.xm1.n${device}[cgg] @n.xm1.n${device}[cgsol] @n.xm1.n${device}[cgdol] @n.xm1.n${device}[vth]
dc VG ${vg_start} ${vg_stop} ${vg_step}
let vgs = abs(v(g) - v(s))
let ids = @n.xm1.n${device}[ids]
let gm = @n.xm1.n${device}[gm]
let gds = @n.xm1.n${device}[gds]
let cgg = @n.xm1.n${device}[cgg]
let cgsol = @n.xm1.n${device}[cgsol]
let cgdol = @n.xm1.n${device}[cgdol]
let vth = @n.xm1.n${device}[vth]
wrdata ${outfile} vgs ids gm gds cgg cgsol cgdol vth
.endc
.end
