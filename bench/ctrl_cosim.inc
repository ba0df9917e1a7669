* ctrl_cosim.inc: the conversion controller nowsar_ctrl (rtl/nowsar_ctrl.sv) as an ngspice
* subcircuit, co-simulated in Icarus Verilog through XSPICE d_cosim.
*
* Needs build/rtl/nowsar_ctrl_cosim.vvp, made from the project's root by
*   iverilog -g2012 -o build/rtl/nowsar_ctrl_cosim.vvp rtl/nowsar_ctrl.sv rtl/nowsar_ctrl_cosim.sv
* signoff gives the project's root as $ROOT, in this file as in the deck that includes it
* (.include $ROOT/bench/ctrl_cosim.inc), and runs a private copy of the compiled file.
*
* Ports: clk pd cmp in; then out trk cal cmp_en wake step, dp8..dp0 (dac_p), dn8..dn0 (dac_n),
* mp8..mp6 and mn8..mn6 (mv_p, mv_n: the MSB pairs' move flags),
* c9..c0 (code), valid, and for benches only r9..r0 (the last raw code) and o5..o0 (the offset
* register, two's complement, o5 its sign). Parameter vdd: the logic supply; inputs switch at
* vdd/2, outputs swing 0 to vdd.
*
* Bridges: the inputs are read at vdd/2 with no band of unknown and 10 ps delay; the d_cosim
* outputs leave 100 ps after the input event (a flip-flop's clock-to-output in this kit's cells
* at typical is 0.1 to 0.2 ns); the outputs ramp in 100 ps. XSPICE's own defaults (1 ns delays
* and edges) are not used anywhere.
.model nowsar_ctrl_vvp d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/nowsar_ctrl_cosim.vvp"]

.subckt nowsar_ctrl_xs clk pd cmp trk cal cmp_en wake step
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ mp8 mp7 mp6 mn8 mn7 mn6
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid
+ r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
+ o5 o4 o3 o2 o1 o0
+ params: vdd=1.2

.model nctl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model nctl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* analog inputs to digital: clk, pd, cmp
abr_in [clk pd cmp] [d_clk d_pd d_cmp] nctl_in

* the controller: din = {cmp, pd, clk}; dana (29 bits), then dobs (27 bits), MSB first
actl [d_cmp d_pd d_clk]
+ [d_trk d_cal d_cmp_en d_wake d_step
+  d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+  d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+  d_mp8 d_mp7 d_mp6 d_mn8 d_mn7 d_mn6
+  d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid
+  d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0
+  d_o5 d_o4 d_o3 d_o2 d_o1 d_o0] nowsar_ctrl_vvp

* digital outputs to analog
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
