ctrl_smoke bench: co-simulated controller in an ideal SAR loop

.param tclk = 153.8n
.param lsb = {2.0/1024}
* 2.6 LSB: calibration reads raw 514 four times, so the offset is 3 and codes come out exact
.param vos = {2.6*lsb}

* CLOCK AND PD
* through 50 ohm with 1 ns edges, as in the converter's benches
VCLK clk_s 0 PULSE(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
RCLK clk_s clk 50
VPD pd_s 0 PWL(0 {vdd} 1.05u {vdd} 1.051u 0)
RPD pd_s pd 50

* INPUT
* centres of codes 512, 64 and 960, then -520 LSB and the centre of code 1
* Steps at 9.6 us + 2 us (n - 5), inside the track of conversion n.
VIN vin 0 PWL(0 0
+ 9.6u 0     9.601u {(512 - 511.5)*lsb}
+ 11.6u {(512 - 511.5)*lsb}   11.601u {(64 - 511.5)*lsb}
+ 13.6u {(64 - 511.5)*lsb}    13.601u {(960 - 511.5)*lsb}
+ 15.6u {(960 - 511.5)*lsb}   15.601u {-520*lsb}
+ 17.6u {-520*lsb}            17.601u {(1 - 511.5)*lsb})

* IDEAL DAC AND COMPARATOR
* Latch cmp at each rising edge, because the controller's gated DAC clocks need it held through the
* low phase (design note 43).
BRES res 0 V = v(vin) + {vos} - {lsb}/{vdd} * (
+ 256*(v(dp8) - v(dn8)) + 128*(v(dp7) - v(dn7)) + 64*(v(dp6) - v(dn6))
+ + 32*(v(dp5) - v(dn5)) + 16*(v(dp4) - v(dn4)) + 8*(v(dp3) - v(dn3))
+ + 4*(v(dp2) - v(dn2)) + 2*(v(dp1) - v(dn1)) + (v(dp0) - v(dn0)))
BCMP cmp_a 0 V = {vdd/2} * (1 + tanh(v(res)/10u))
.model smk_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model smk_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model smk_latch d_dff clk_delay=1n set_delay=1n reset_delay=1n rise_delay=100p fall_delay=100p
abr_smk [cmp_a clk] [d_cmp_a d_clk_s] smk_in
acmp d_cmp_a d_clk_s null null d_cmp_q d_cmp_qb smk_latch
abr_smkq [d_cmp_q] [cmp_s] smk_out
RCMP cmp_s cmp 50

* CONTROLLER
.include $ROOT/bench/ctrl_cosim.inc

XCTL clk pd cmp trk cal cmp_en wake step
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ mp8 mp7 mp6 mn8 mn7 mn6
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid
+ r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
+ o5 o4 o3 o2 o1 o0 nowsar_ctrl_xs vdd={vdd}

* DECODERS
BCODE codev 0 V = 512*(v(c9) > {vdd/2}) + 256*(v(c8) > {vdd/2}) + 128*(v(c7) > {vdd/2})
+ + 64*(v(c6) > {vdd/2}) + 32*(v(c5) > {vdd/2}) + 16*(v(c4) > {vdd/2}) + 8*(v(c3) > {vdd/2})
+ + 4*(v(c2) > {vdd/2}) + 2*(v(c1) > {vdd/2}) + (v(c0) > {vdd/2})
BRAW rawv 0 V = 512*(v(r9) > {vdd/2}) + 256*(v(r8) > {vdd/2}) + 128*(v(r7) > {vdd/2})
+ + 64*(v(r6) > {vdd/2}) + 32*(v(r5) > {vdd/2}) + 16*(v(r4) > {vdd/2}) + 8*(v(r3) > {vdd/2})
+ + 4*(v(r2) > {vdd/2}) + 2*(v(r1) > {vdd/2}) + (v(r0) > {vdd/2})
BOFF offv 0 V = -32*(v(o5) > {vdd/2}) + 16*(v(o4) > {vdd/2}) + 8*(v(o3) > {vdd/2})
+ + 4*(v(o2) > {vdd/2}) + 2*(v(o1) > {vdd/2}) + (v(o0) > {vdd/2})

.control
set num_threads=1
option noinit
save v(pd) v(valid) v(codev) v(rawv) v(offv)
tran 1n 20u
* code of conversion n at (75 + 13 (n - 5)) T, raw_cal and the offset at 63 T
let tclk = 153.8e-9
let vh = 0.5*v(pd)[0]
let t5 = 75*tclk
let t6 = 88*tclk
let t7 = 101*tclk
let t8 = 114*tclk
let t9 = 127*tclk
let tc = 63*tclk
meas tran code_c5 find v(codev) at=$&t5
meas tran code_c6 find v(codev) at=$&t6
meas tran code_c7 find v(codev) at=$&t7
meas tran code_c8 find v(codev) at=$&t8
meas tran code_c9 find v(codev) at=$&t9
meas tran raw_cal find v(rawv) at=$&tc
meas tran offset_lsb find v(offv) at=$&tc
meas tran t_first_code trig v(pd) val=$&vh fall=1 targ v(valid) val=$&vh rise=1
let t_first_code_us = t_first_code*1e6
* code_errors: codes, offset and raw_cal that differ from the expected
let code_errors = (code_c5 ne 512) + (code_c6 ne 64) + (code_c7 ne 960) + (code_c8 ne 0) + (code_c9 ne 1) + (offset_lsb ne 3) + (raw_cal ne 514)
echo "t_first_code_us = $&t_first_code_us"
echo "code_errors = $&code_errors"
.endc
.end
