* Needs build/rtl/nowsar_ctrl_cosim.vvp (make rtl).
* 100 ps from input event to output, about the clock-to-output of the kit's flip-flops at typical
.model nowsar_ctrl_vvp d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/nowsar_ctrl_cosim.vvp"]

* r9..r0 (the last raw code) and o5..o0 (the offset, two's complement) are for benches only

.subckt nowsar_ctrl_xs clk pd cmp trk cal cmp_en wake step
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ mp8 mp7 mp6 mn8 mn7 mn6
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid
+ r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
+ o5 o4 o3 o2 o1 o0
+ params: vdd=1.2

* BRIDGES
* delays and edges set here, in place of XSPICE's 1 ns defaults
.model nctl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model nctl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* INPUTS
abr_in [clk pd cmp] [d_clk d_pd d_cmp] nctl_in

* CONTROLLER
* in {cmp, pd, clk}, out dana (29 bits) then dobs (27 bits), MSB first
actl [d_cmp d_pd d_clk]
+ [d_trk d_cal d_cmp_en d_wake d_step
+  d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+  d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+  d_mp8 d_mp7 d_mp6 d_mn8 d_mn7 d_mn6
+  d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid
+  d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0
+  d_o5 d_o4 d_o3 d_o2 d_o1 d_o0] nowsar_ctrl_vvp

* OUTPUTS
abr_out
+ [d_trk d_cal d_cmp_en d_wake d_step
+  d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+  d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+  d_mp8 d_mp7 d_mp6 d_mn8 d_mn7 d_mn6
+  d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid
+  d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0
+  d_o5 d_o4 d_o3 d_o2 d_o1 d_o0]
+ [trk cal cmp_en wake step
+  dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+  dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+  mp8 mp7 mp6 mn8 mn7 mn6
+  c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid
+  r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
+  o5 o4 o3 o2 o1 o0] nctl_out
.ends nowsar_ctrl_xs
