nowsar pdshare bench: each analog block's share of the power-down current
.param tclk = {1/6.5e6}
.param tw0 = {10*tclk}
.param tw1 = {20*tclk}

* CLOCK AND INPUTS
vclks clks 0 pulse(0 {vdd} {-0.5n} 1n 1n {tclk/2-1n} {tclk})
rclk clks clk 50
vinps inps 0 1.05
vinns inns 0 0.15

* BLOCKS IN POWER-DOWN, EACH ON A SUPPLY OF ITS OWN
* The comparator sits on the cut rail of the pdctl copy, so its share is inside pdctl's.
xs_cmp s_tp s_tn s_0 s_co1 s_co2 s_0 s_vddl 0 comparator
vsb_smp s_smp 0 {vdd}
xs_smp s_inp s_inn s_tp s_tn s_0 s_0 s_hi s_smp 0 sampler
vsb_clk s_clk 0 {vdd}
xs_clk clk s_hi s_0 s_ckd s_ckc s_clk 0 clkgen
vsb_pdc s_pdc 0 {vdd}
xs_pdc s_0 s_wke s_wkl s_clr s_dpd s_dpdb s_vddl s_pdc 0 pdctl
vsb_res s_res 0 {vdd}
vsr_res s_vref 0 {vref}
xs_res s_r1 s_r2 s_0 s_0 s_vref s_res 0 reservoir
vsb_drv s_drv 0 {vdd}
vsr_drv s_vrefd 0 {vref}
xs_stp s_0 s_0 s_ga1 s_ga2 s_nf s_vddl 0 stepgen
xs_m s_b1 s_b2 s_b3 s_b4 s_b5 s_b6 s_b7 s_b8 s_b9 s_b10 s_b11 s_b12 s_0 s_0 s_0 s_0 s_0 s_0 s_0 s_0 s_0 s_0 s_0 s_0
+ s_ga1 s_ga2 s_nf s_0 s_r1 s_r2 s_vrefd s_vddl s_drv 0 msbdrv
xs_l5p s_c1 s_0 s_hi s_vrefd s_drv 0 lsbdrv wp=1u wn=0.5u
xs_l5n s_c2 s_0 s_hi s_vrefd s_drv 0 lsbdrv wp=1u wn=0.5u
xs_l4p s_c3 s_0 s_hi s_vrefd s_drv 0 lsbdrv wp=0.6u wn=0.3u
xs_l4n s_c4 s_0 s_hi s_vrefd s_drv 0 lsbdrv wp=0.6u wn=0.3u
xs_l2p s_c5 s_0 s_hi s_vrefd s_drv 0 lsbdrv wp=0.3u wn=0.15u
xs_l2n s_c6 s_0 s_hi s_vrefd s_drv 0 lsbdrv wp=0.3u wn=0.15u
xs_l1p s_c7 s_0 s_hi s_vrefd s_drv 0 lsbdrv wp=0.3u wn=0.15u
xs_l1n s_c8 s_0 s_hi s_vrefd s_drv 0 lsbdrv wp=0.3u wn=0.15u
xs_l0p s_c9 s_0 s_hi s_vrefd s_drv 0 lsbdrv wp=0.3u wn=0.15u
xs_l0n s_c10 s_0 s_hi s_vrefd s_drv 0 lsbdrv wp=0.3u wn=0.15u
xs_t3p s_c11 s_tp s_0 s_0 s_hi s_vrefd s_vddl s_drv 0 trimdrv
xs_t3n s_c12 s_tn s_0 s_0 s_hi s_vrefd s_vddl s_drv 0 trimdrv
xs_dv1 s_vrefc 0 cap_cmim w=58u l=58u
xs_dv2 s_vrefc 0 cap_cmim w=58u l=58u
xs_dv3 s_vrefc 0 cap_cmim w=58u l=58u
xs_dv4 s_vrefc 0 cap_cmim w=58u l=58u
vsr_dec s_vrefc 0 {vref}

* POWER-DOWN LEVELS
* through 50 ohm, like the converter's own inputs
vs_hi s_his 0 {vdd}
rs_hi s_his s_hi 50
vs_0 s_0s 0 0
rs_0 s_0s s_0 50
rs_inp inps s_inp 1k
rs_inn inns s_inn 1k
cs_tp s_tp 0 7p
cs_tn s_tn 0 7p

* SHARES
* mean currents over the last ten of twenty cycles
* share_sum_na: their total, to hold against the pd bench's i_pd_na
.meas tran a_smp avg i(vsb_smp) from={tw0} to={tw1}
.meas tran a_clk avg i(vsb_clk) from={tw0} to={tw1}
.meas tran a_pdc avg i(vsb_pdc) from={tw0} to={tw1}
.meas tran a_resb avg i(vsb_res) from={tw0} to={tw1}
.meas tran a_resr avg i(vsr_res) from={tw0} to={tw1}
.meas tran a_drvb avg i(vsb_drv) from={tw0} to={tw1}
.meas tran a_drvr avg i(vsr_drv) from={tw0} to={tw1}
.meas tran a_dec avg i(vsr_dec) from={tw0} to={tw1}
.meas tran share_sampler_na param='-a_smp*1e9'
.meas tran share_clkgen_na param='-a_clk*1e9'
.meas tran share_pdctl_na param='-a_pdc*1e9'
.meas tran share_reservoir_na param='-(a_resb + a_resr)*1e9'
.meas tran share_drv_stp_na param='-(a_drvb + a_drvr)*1e9'
.meas tran share_decap_na param='-a_dec*1e9'
.meas tran share_sum_na param='share_sampler_na + share_clkgen_na + share_pdctl_na + share_reservoir_na + share_drv_stp_na + share_decap_na'
.save i(vsb_smp) i(vsb_clk) i(vsb_pdc) i(vsb_res) i(vsr_res) i(vsb_drv) i(vsr_drv) i(vsr_dec)
.tran 2n {tw1}
.control
set num_threads=1
run
echo "pdshare: MSB driver bank extracted (capacitance), other blocks schematic with estimated wire loads, each block alone"
quit
.endc
.end
