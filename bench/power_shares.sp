nowsar power_shares bench: the adc bench's power split by block supply pin
.param tclk = {1/6.5e6}
.param lsb = {2.0/1024}
.param vcal = 0.3
.param trel = {6.25*tclk}

* CONVERTER WITH AMMETERS
* The bench's own copy of nowsar_analog, with the same blocks and instance names. Each block
* group reaches vdd, vddl and vref through a zero-volt source of its own, named after the group
* and the rail. Keep the copy in step with netlist/nowsar_analog.sp.
.subckt nowsar_analog_shares vdd vss vref inp inn clk pd trk cal cmp_en wake step
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ mp8 mp7 mp6 mn8 mn7 mn6 clk_d cmp

* SHARED BLOCKS
* The comparator stays the first instance, for the seed link of the converter rows.
xcmp topp topn cmp_clk cmp cmpn dpdb vddl_cmp vss comparator
vcomparator_vddl vddl vddl_cmp 0
xsmp inp inn topp topn trk cal clr vdd_smp vss sampler
vsampler_vdd vdd vdd_smp 0
xclk clk pd cmp_en clk_d cmp_clk vdd_clk vss clkgen
vclkgen_vdd vdd vdd_clk 0
* pdctl feeds vddl, so this source reads out of the block
xpdc wake wke wkl clr dpd dpdb vddl_pdc vdd_pdc vss pdctl
vpdctl_vdd vdd vdd_pdc 0
vpdctl_vddl vddl_pdc vddl 0
xres r1 r2 wke wkl vref_res vdd_res vss reservoir
vreservoir_vref vref vref_res 0
vreservoir_vdd vdd vdd_res 0
xstp step trk ga1 ga2 nf vddl_stp vss stepgen
vstepgen_vddl vddl vddl_stp 0

* P SIDE
xdacp topp b8ap b8bp b7ap b7bp b6ap b6bp b5p b4p b3p b2p b1p b0p vss cdac
xl5p b5p dp5 dpd vref_lsb vdd_lsb vss lsbdrv wp=1u wn=0.5u
xl4p b4p dp4 dpd vref_lsb vdd_lsb vss lsbdrv wp=0.6u wn=0.3u
xl2p b2p dp2 dpd vref_lsb vdd_lsb vss lsbdrv wp=0.3u wn=0.15u
xl1p b1p dp1 dpd vref_lsb vdd_lsb vss lsbdrv wp=0.3u wn=0.15u
xl0p b0p dp0 dpd vref_lsb vdd_lsb vss lsbdrv wp=0.3u wn=0.15u
xt3p b3p topp trk dp3 dpd vref_trim vddl_trim vdd_trim vss trimdrv

* MSB PAIR DRIVERS
xm b8ap b8bn b8an b8bp b7ap b7bn b7an b7bp b6ap b6bn b6an b6bp dp8 dn8 dp7 dn7 dp6 dn6 mp8 mn8 mp7 mn7 mp6 mn6
+ ga1 ga2 nf dpdb r1 r2 vref_msb vddl_msb vdd_msb vss msbdrv
vmsb_vref vref vref_msb 0
vmsb_vddl vddl vddl_msb 0
vmsb_vdd vdd vdd_msb 0

* N SIDE
xdacn topn b8an b8bn b7an b7bn b6an b6bn b5n b4n b3n b2n b1n b0n vss cdac
xl5n b5n dn5 dpd vref_lsb vdd_lsb vss lsbdrv wp=1u wn=0.5u
xl4n b4n dn4 dpd vref_lsb vdd_lsb vss lsbdrv wp=0.6u wn=0.3u
xl2n b2n dn2 dpd vref_lsb vdd_lsb vss lsbdrv wp=0.3u wn=0.15u
xl1n b1n dn1 dpd vref_lsb vdd_lsb vss lsbdrv wp=0.3u wn=0.15u
xl0n b0n dn0 dpd vref_lsb vdd_lsb vss lsbdrv wp=0.3u wn=0.15u
xt3n b3n topn trk dn3 dpd vref_trim vddl_trim vdd_trim vss trimdrv

* DRIVER SUPPLIES
vlsb_vref vref vref_lsb 0
vlsb_vdd vdd vdd_lsb 0
vtrim_vref vref vref_trim 0
vtrim_vddl vddl vddl_trim 0
vtrim_vdd vdd vdd_trim 0

* REFERENCE DECOUPLING
xdv1 vref_dec vss cap_cmim w=58u l=58u
xdv2 vref_dec vss cap_cmim w=58u l=58u
xdv3 vref_dec vss cap_cmim w=58u l=58u
xdv4 vref_dec vss cap_cmim w=58u l=58u
vdecoupling_vref vref vref_dec 0
.ends nowsar_analog_shares

xdut vdd 0 vref inp inn clk pd trk cal cmp_en wake step
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ mp8 mp7 mp6 mn8 mn7 mn6 clk_d cmp nowsar_analog_shares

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
* the adc bench's: 0.3 V through calibration, then the centres of codes 512, 64, 192, ..., 960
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

.save v(vdd) v(vrefs) i(vdd) i(vrefs) v(valid)
+ i(v.xdut.vcomparator_vddl) i(v.xdut.vsampler_vdd) i(v.xdut.vclkgen_vdd)
+ i(v.xdut.vpdctl_vdd) i(v.xdut.vpdctl_vddl) i(v.xdut.vreservoir_vref) i(v.xdut.vreservoir_vdd)
+ i(v.xdut.vstepgen_vddl) i(v.xdut.vmsb_vref) i(v.xdut.vmsb_vddl) i(v.xdut.vmsb_vdd)
+ i(v.xdut.vlsb_vref) i(v.xdut.vlsb_vdd) i(v.xdut.vtrim_vref) i(v.xdut.vtrim_vddl) i(v.xdut.vtrim_vdd)
+ i(v.xdut.vdecoupling_vref)

* STEP CONTROL
.include $ROOT/bench/pacer.inc
.tran 2n {181*tclk}
.control
set num_threads=1
* Put back ngspice's default trtol, which the XSPICE bridges force to 1.
set xtrtol=7
run

* MEAN CURRENTS
* the adc bench's power window, eight whole conversions after the first calibrated one
let tp0 = (11.5 + 13*5)/6.5e6
let tp1 = (11.5 + 13*13)/6.5e6
meas tran vdd_level avg v(vdd) from=$&tp0 to=$&tp1
meas tran vref_level avg v(vrefs) from=$&tp0 to=$&tp1
meas tran i_vdd avg i(vdd) from=$&tp0 to=$&tp1
meas tran i_vref avg i(vrefs) from=$&tp0 to=$&tp1
meas tran i_cmp_vddl avg i(v.xdut.vcomparator_vddl) from=$&tp0 to=$&tp1
meas tran i_smp_vdd avg i(v.xdut.vsampler_vdd) from=$&tp0 to=$&tp1
meas tran i_clk_vdd avg i(v.xdut.vclkgen_vdd) from=$&tp0 to=$&tp1
meas tran i_pdc_vdd avg i(v.xdut.vpdctl_vdd) from=$&tp0 to=$&tp1
meas tran i_pdc_vddl avg i(v.xdut.vpdctl_vddl) from=$&tp0 to=$&tp1
meas tran i_res_vref avg i(v.xdut.vreservoir_vref) from=$&tp0 to=$&tp1
meas tran i_res_vdd avg i(v.xdut.vreservoir_vdd) from=$&tp0 to=$&tp1
meas tran i_stp_vddl avg i(v.xdut.vstepgen_vddl) from=$&tp0 to=$&tp1
meas tran i_msb_vref avg i(v.xdut.vmsb_vref) from=$&tp0 to=$&tp1
meas tran i_msb_vddl avg i(v.xdut.vmsb_vddl) from=$&tp0 to=$&tp1
meas tran i_msb_vdd avg i(v.xdut.vmsb_vdd) from=$&tp0 to=$&tp1
meas tran i_lsb_vref avg i(v.xdut.vlsb_vref) from=$&tp0 to=$&tp1
meas tran i_lsb_vdd avg i(v.xdut.vlsb_vdd) from=$&tp0 to=$&tp1
meas tran i_trim_vref avg i(v.xdut.vtrim_vref) from=$&tp0 to=$&tp1
meas tran i_trim_vddl avg i(v.xdut.vtrim_vddl) from=$&tp0 to=$&tp1
meas tran i_trim_vdd avg i(v.xdut.vtrim_vdd) from=$&tp0 to=$&tp1
meas tran i_dec_vref avg i(v.xdut.vdecoupling_vref) from=$&tp0 to=$&tp1

* SHARES
* Each block's charge is priced at the voltage of the source that delivers it, vddl's at vdd,
* because vddl is vdd through pdctl's header. pdctl keeps what it draws less what it passes on.
let stepgen_uw = 1e6*vdd_level*i_stp_vddl
let msb_vref_uw = 1e6*vref_level*i_msb_vref
let msb_logic_uw = 1e6*vdd_level*(i_msb_vdd + i_msb_vddl)
let lsb_uw = 1e6*(vref_level*i_lsb_vref + vdd_level*i_lsb_vdd)
let trim_uw = 1e6*(vref_level*i_trim_vref + vdd_level*(i_trim_vdd + i_trim_vddl))
let comparator_uw = 1e6*vdd_level*i_cmp_vddl
let clkgen_uw = 1e6*vdd_level*i_clk_vdd
let sampler_uw = 1e6*vdd_level*i_smp_vdd
let pdctl_uw = 1e6*vdd_level*(i_pdc_vdd - i_pdc_vddl)
let reservoir_uw = 1e6*(vref_level*i_res_vref + vdd_level*i_res_vdd)
let decoupling_uw = 1e6*vref_level*i_dec_vref
print stepgen_uw msb_vref_uw msb_logic_uw lsb_uw trim_uw comparator_uw clkgen_uw sampler_uw
print pdctl_uw reservoir_uw decoupling_uw
* timer_uw: the step timer's share
let timer_uw = stepgen_uw
print timer_uw

* SUM AND TOTAL
* total_uw is the adc bench's power_uw. share_sum_uw is printed only within 1 % of it,
* so a supply pin left out of the copy fails the row.
let total_uw = -1e6*(vdd_level*i_vdd + vref_level*i_vref)
let sum_uw = stepgen_uw + msb_vref_uw + msb_logic_uw + lsb_uw + trim_uw + comparator_uw
let sum_uw = sum_uw + clkgen_uw + sampler_uw + pdctl_uw + reservoir_uw + decoupling_uw
print total_uw
if abs(sum_uw - total_uw) <= 0.01*abs(total_uw)
  let share_sum_uw = sum_uw
  print share_sum_uw
else
  echo "power_shares: failed, the shares sum to $&sum_uw uW against a total of $&total_uw uW"
end
echo "power_shares: DAC arrays and MSB driver bank extracted (capacitance), other blocks schematic with estimated wire loads"
rusage time
* Quit here, or batch mode runs the analysis a second time (design note 13).
quit
.endc
.end
