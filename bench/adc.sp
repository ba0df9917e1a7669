nowsar adc bench: whole converter, co-simulated controller
.param tclk = {1/6.5e6}
.param lsb = {2.0/1024}
.param vcal = 0.3
.param trel = {6.25*tclk}

* CONVERTER
* first instance, so its comparator draws the first mismatch sample
xdut vdd 0 vref inp inn clk pd trk cal cmp_en wake step
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ mp8 mp7 mp6 mn8 mn7 mn6 clk_d cmp nowsar_analog
* Include nowsar_analog here, not as a listed cell, so that signoff supplies its drawn children
* (see design note 33).
.include $ROOT/netlist/nowsar_analog.sp

* CONTROLLER
.include $ROOT/bench/ctrl_cosim.inc
xctl clk_d pd cmp trk cal cmp_en wake step
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ mp8 mp7 mp6 mn8 mn7 mn6
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 o5 o4 o3 o2 o1 o0
+ nowsar_ctrl_xs vdd={vdd}

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 50
vclks clks 0 pulse(0 {vdd} {-0.5n} 1n 1n {tclk/2-1n} {tclk})
rclk clks clk 50
vpds pds 0 pwl(0 {vdd} {trel-0.5n} {vdd} {trel+0.5n} 0)
rpd pds pd 50

* INPUTS
* 0.3 V through calibration, then the centres of codes 512, 64, 192, ..., 960
* Conversion n samples at (11.5 + 13 n) T, and its input changes at (3.5 + 13 n) T, between tracks.
.param t4 = {(3.5+13*4)*tclk}
.param v4 = {(512-511.5)*lsb}
.param va = {(64-511.5)*lsb}
.param vb = {(192-511.5)*lsb}
.param vc = {(320-511.5)*lsb}
.param vd = {(448-511.5)*lsb}
.param ve = {(576-511.5)*lsb}
.param vf = {(704-511.5)*lsb}
.param vg = {(832-511.5)*lsb}
.param vh = {(960-511.5)*lsb}
.param tr = 10n
.param tc = {13*tclk}
.func vinp_at(v) {0.6 + v/2}
.func vinn_at(v) {0.6 - v/2}
vinps inps 0 pwl(0 {vinp_at(vcal)} {t4} {vinp_at(vcal)} {t4+tr} {vinp_at(v4)}
+ {t4+tc} {vinp_at(v4)} {t4+tc+tr} {vinp_at(va)} {t4+2*tc} {vinp_at(va)} {t4+2*tc+tr} {vinp_at(vb)}
+ {t4+3*tc} {vinp_at(vb)} {t4+3*tc+tr} {vinp_at(vc)} {t4+4*tc} {vinp_at(vc)} {t4+4*tc+tr} {vinp_at(vd)}
+ {t4+5*tc} {vinp_at(vd)} {t4+5*tc+tr} {vinp_at(ve)} {t4+6*tc} {vinp_at(ve)} {t4+6*tc+tr} {vinp_at(vf)}
+ {t4+7*tc} {vinp_at(vf)} {t4+7*tc+tr} {vinp_at(vg)} {t4+8*tc} {vinp_at(vg)} {t4+8*tc+tr} {vinp_at(vh)})
vinns inns 0 pwl(0 {vinn_at(vcal)} {t4} {vinn_at(vcal)} {t4+tr} {vinn_at(v4)}
+ {t4+tc} {vinn_at(v4)} {t4+tc+tr} {vinn_at(va)} {t4+2*tc} {vinn_at(va)} {t4+2*tc+tr} {vinn_at(vb)}
+ {t4+3*tc} {vinn_at(vb)} {t4+3*tc+tr} {vinn_at(vc)} {t4+4*tc} {vinn_at(vc)} {t4+4*tc+tr} {vinn_at(vd)}
+ {t4+5*tc} {vinn_at(vd)} {t4+5*tc+tr} {vinn_at(ve)} {t4+6*tc} {vinn_at(ve)} {t4+6*tc+tr} {vinn_at(vf)}
+ {t4+7*tc} {vinn_at(vf)} {t4+7*tc+tr} {vinn_at(vg)} {t4+8*tc} {vinn_at(vg)} {t4+8*tc+tr} {vinn_at(vh)})
rinp inps inp 1k
rinn inns inn 1k

* POWER
* power_uw: vdd and vref over eight whole conversions after the first calibrated one
.param tp0 = {(11.5+13*5)*tclk}
.param tp1 = {(11.5+13*13)*tclk}
* power in uW as a node, because .meas on an expression fails here (design note 14)
bpw pw 0 v = {-1e6}*(v(vdd)*i(vdd) + v(vrefs)*i(vrefs))
.meas tran power_uw avg v(pw) from={tp0} to={tp1}

.save v(inps) v(inns) v(pd) v(trk) v(cal) v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(r9) v(r8) v(r7) v(r6) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0) v(pw) v(cmp) v(wake)

* make speed overrides tstop with 6 us
.param tstop = {181*tclk}

* STEP CONTROL
.include $ROOT/bench/pacer.inc
.tran 2n {tstop}
.control
set num_threads=1
* Put back ngspice's default trtol, which the XSPICE bridges force to 1.
set xtrtol=7
run
let vin = v(inps) - v(inns)
set wr_singlescale
set wr_vecnames
wrdata adc.txt vin pd wake trk cal valid cmp c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
echo "adc: DAC arrays and MSB driver bank extracted (capacitance), other blocks schematic with estimated wire loads"
* run time
rusage time
* Quit here, or batch mode runs the analysis a second time (design note 13).
quit
.endc
.end
