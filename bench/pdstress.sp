nowsar pdstress bench: top-plate device voltages through a power-down entry
.param tclk = {1/6.5e6}
.param trel = {0.25*tclk}
* move = 0: input held, C8 and C7 moved, pd at 6.25 T mid-conversion
* move = 1: input stepped to the other full scale at 3.75 T, pd at 4.25 T before any MSB move
* Move 1 gives the open input switch its widest Vds, because the bottoms' fall pushes topn below
* ground while inn is at 1.1 V.
.param move = 0
.param tmove = {3.75*tclk}
* pd's rise in the held case, where its MSB moves end
.param thold = {6.25*tclk}
.param tpd = {move > 0.5 ? 4.25*tclk : thold}
.param amsb = {move > 0.5 ? 0 : vdd}

* CONVERTER
xdut vdd 0 vref inp inn clk pd trk cal cmp_en wake step
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ mp8 mp7 mp6 mn8 mn7 mn6 clk_d cmp nowsar_analog
* Include nowsar_analog here, not as a listed cell, so that signoff supplies its drawn children
* (see design note 33).
.include $ROOT/netlist/nowsar_analog.sp

* SUPPLIES AND SOURCES
* full scale at the sampling instant, inp = 1.1 V and inn = 0.1 V
vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 50
vclks clks 0 pulse(0 {vdd} {-0.5n} 1n 1n {tclk/2-1n} {tclk})
rclk clks clk 50
vpds pds 0 pwl(0 {vdd} {trel-0.5n} {vdd} {trel+0.5n} 0 {tpd-0.5n} 0 {tpd+0.5n} {vdd})
rpd pds pd 50
vinps inps 0 pwl(0 1.1 {tmove} 1.1 {tmove+1n} {move > 0.5 ? 0.1 : 1.1})
vinns inns 0 pwl(0 0.1 {tmove} 0.1 {tmove+1n} {move > 0.5 ? 1.1 : 0.1})
rinp inps inp 1k
rinn inns inn 1k

* CONTROLLER STAND-IN
* Every output returns to 0 at pd's rise, as the controller's asynchronous reset does.
* wake at 0.5 T, track to 3.5 T, strobes at 4 T and 5 T, MSB moves at 4.5 T and 5.5 T
vwk wks 0 pwl(0 0 {0.5*tclk-0.5n} 0 {0.5*tclk+0.5n} {vdd} {tpd-0.5n} {vdd} {tpd+0.5n} 0)
rwk wks wake 50
vtk tks 0 pwl(0 0 {0.5*tclk-0.5n} 0 {0.5*tclk+0.5n} {vdd} {3.5*tclk-0.5n} {vdd} {3.5*tclk+0.5n} 0)
rtk tks trk 50
vce ces 0 pwl(0 0 {3.5*tclk-0.5n} 0 {3.5*tclk+0.5n} {vdd} {tpd-0.5n} {vdd} {tpd+0.5n} 0)
rce ces cmp_en 50
vst sts 0 pwl(0 0 {4.5*tclk-0.5n} 0 {4.5*tclk+0.5n} {amsb} {5*tclk-0.5n} {amsb} {5*tclk+0.5n} 0
+ {5.5*tclk-0.5n} 0 {5.5*tclk+0.5n} {amsb} {6*tclk-0.5n} {amsb} {6*tclk+0.5n} 0)
rst sts step 50
vdp8 dp8s 0 pwl(0 0 {4.5*tclk-0.5n} 0 {4.5*tclk+0.5n} {amsb} {thold-0.5n} {amsb} {thold+0.5n} 0)
rdp8 dp8s dp8 50
vmp8 mp8s 0 pwl(0 0 {4.5*tclk-0.5n} 0 {4.5*tclk+0.5n} {amsb} {5*tclk-0.5n} {amsb} {5*tclk+0.5n} 0)
rmp8 mp8s mp8 50
vdp7 dp7s 0 pwl(0 0 {5.5*tclk-0.5n} 0 {5.5*tclk+0.5n} {amsb} {thold-0.5n} {amsb} {thold+0.5n} 0)
rdp7 dp7s dp7 50
vmp7 mp7s 0 pwl(0 0 {5.5*tclk-0.5n} 0 {5.5*tclk+0.5n} {amsb} {6*tclk-0.5n} {amsb} {6*tclk+0.5n} 0)
rmp7 mp7s mp7 50
* outputs held at 0
vlo lo 0 0
rcal lo cal 50
rdp6 lo dp6 50
rdp5 lo dp5 50
rdp4 lo dp4 50
rdp3 lo dp3 50
rdp2 lo dp2 50
rdp1 lo dp1 50
rdp0 lo dp0 50
rdn8 lo dn8 50
rdn7 lo dn7 50
rdn6 lo dn6 50
rdn5 lo dn5 50
rdn4 lo dn4 50
rdn3 lo dn3 50
rdn2 lo dn2 50
rdn1 lo dn1 50
rdn0 lo dn0 50
rmp6 lo mp6 50
rmn8 lo mn8 50
rmn7 lo mn7 50
rmn6 lo mn6 50

* every net of the judged devices, since tools/stress.py stops on a missing one
.save v(inp) v(inn) v(vdd) v(xdut.topp) v(xdut.topn) v(trk) v(cal) v(xdut.clr) v(pd) v(xdut.vddl)
+ v(xdut.xsmp.trkb) v(xdut.xsmp.calx) v(xdut.xsmp.clrb) v(xdut.xsmp.clrd) v(xdut.xsmp.enp)
+ v(xdut.xsmp.ens) v(xdut.xsmp.xnp.n1) v(xdut.xsmp.xns.n1) v(xdut.xsmp.xnx.n1)
+ v(xdut.xsmp.xbp.g) v(xdut.xsmp.xbp.xd.enb) v(xdut.xsmp.xbp.xd.cbn) v(xdut.xsmp.xbp.xd.cbp)
+ v(xdut.xsmp.xbp.xd.x) v(xdut.xsmp.xbp.xd.gl) v(xdut.xsmp.xbp.xd.cbm)
+ v(xdut.xsmp.xbn.g) v(xdut.xsmp.xbn.xd.enb) v(xdut.xsmp.xbn.xd.cbn) v(xdut.xsmp.xbn.xd.cbp)
+ v(xdut.xsmp.xbn.xd.x) v(xdut.xsmp.xbn.xd.gl) v(xdut.xsmp.xbn.xd.cbm)
+ v(xdut.xsmp.xbs.g) v(xdut.xsmp.xbs.xd.enb) v(xdut.xsmp.xbs.xd.cbn) v(xdut.xsmp.xbs.xd.cbp)
+ v(xdut.xsmp.xbs.xd.x) v(xdut.xsmp.xbs.xd.gl) v(xdut.xsmp.xbs.xd.cbm)
+ v(xdut.xcmp.dp) v(xdut.xcmp.dn) v(xdut.xcmp.tail)
+ v(xdut.b3p) v(xdut.b3n) v(xdut.xt3p.trkb) v(xdut.xt3p.trkbb) v(xdut.xt3n.trkb) v(xdut.xt3n.trkbb)
* Cap the step at 0.3 ns over the whole nine cycles, in place of the pacer, because the slow run
* stopped outside the pacer's window (design note 39).
.tran 2n {9*tclk} 0 0.3n
.control
set num_threads=1
run
write stress.raw
listing e > stress_devices.txt
echo "pdstress: DAC arrays and MSB driver bank extracted (capacitance), other blocks schematic with estimated wire loads"
quit
.endc
.end
