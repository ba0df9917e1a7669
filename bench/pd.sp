nowsar pd bench: power-down current with the clock running, and the wake after it
.param tclk = {1/6.5e6}
.param trel = {6.25*tclk}
.param tpd = {18.25*tclk}
.param trel2 = {48.25*tclk}
.param tw0 = {35.25*tclk}
.param tw1 = {48.25*tclk-1n}

* CONVERTER AND CONTROLLER
xdut vdd 0 vref inp inn clk pd trk cal cmp_en wake step
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ mp8 mp7 mp6 mn8 mn7 mn6 clk_d cmp nowsar_analog
* Include nowsar_analog here, not as a listed cell, so that signoff supplies its drawn children
* (see design note 33).
.include $ROOT/netlist/nowsar_analog.sp
.include $ROOT/bench/ctrl_cosim.inc
xctl clk_d pd cmp trk cal cmp_en wake step
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ mp8 mp7 mp6 mn8 mn7 mn6
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 o5 o4 o3 o2 o1 o0
+ nowsar_ctrl_xs vdd={vdd}

* SUPPLIES AND SOURCES
* pd: release at 6.25 T, entry mid-conversion at 18.25 T, second release at 48.25 T
vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 50
vclks clks 0 pulse(0 {vdd} {-0.5n} 1n 1n {tclk/2-1n} {tclk})
rclk clks clk 50
vpds pds 0 pwl(0 {vdd} {trel-0.5n} {vdd} {trel+0.5n} 0 {tpd-0.5n} 0 {tpd+0.5n} {vdd}
+ {trel2-0.5n} {vdd} {trel2+0.5n} 0)
rpd pds pd 50
* inputs near full scale, where the sampler's leakage paths are widest
vinps inps 0 1.05
vinns inns 0 0.15
rinp inps inp 1k
rinn inns inn 1k

* FIGURES
* i_pd_na: vdd and vref over the last 13 cycles of power-down
.meas tran a_vdd avg i(vdd) from={tw0} to={tw1}
.meas tran a_vref avg i(vrefs) from={tw0} to={tw1}
* q_vdd_entry_pc, q_vref_entry_pc: charge over the two cycles after pd rises
.meas tran qe_vdd integ i(vdd) from={tpd} to={tpd+2*tclk}
.meas tran qe_vref integ i(vrefs) from={tpd} to={tpd+2*tclk}
.meas tran q_vdd_entry_pc param='-qe_vdd*1e12'
.meas tran q_vref_entry_pc param='-qe_vref*1e12'
* cmp_pd_mv: cmp's distance from the nearer rail at the end of power-down
.meas tran v_cmp_pd find v(cmp) at={tw1}
.meas tran cmp_pd_mv param='1e3*min(abs(v_cmp_pd), abs(vdd - v_cmp_pd))'
.meas tran i_vdd_na param='-a_vdd*1e9'
.meas tran i_vref_na param='-a_vref*1e9'
.meas tran i_pd_na param='i_vdd_na + i_vref_na'

.save v(pd) v(trk) v(cal) v(valid) v(cmp) v(xdut.vddl) i(vdd) i(vrefs)

* STEP CONTROL
.include $ROOT/bench/pacer.inc
.tran 2n {trel2+72*tclk}
.control
set num_threads=1
* Put back ngspice's default trtol, which the XSPICE bridges force to 1.
set xtrtol=7
run
* pd.txt for tools/pd_figures.py: wake after the second release, and vddl_end_mv
set wr_singlescale
set wr_vecnames
let vddl = v(xdut.vddl)
wrdata pd.txt pd trk cal valid vddl
echo "pd: DAC arrays and MSB driver bank extracted (capacitance), other blocks schematic with estimated wire loads"
* run time
rusage time
* Quit here, or batch mode runs the analysis a second time (design note 13).
quit
.endc
.end
