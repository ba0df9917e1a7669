nowsar pd bench: power-down current of the whole converter, clock running, and the wake after it
* The converter wakes (pd falls at 6.25 T), starts its first calibration conversion, and pd rises
* again at 18.25 T, in the middle of that conversion (design review R4). pd holds for 30 cycles with
* the clock running; i_pd_na is the mean supply plus reference current over the last 13 cycles of it
* (from a transient: a failed operating point would leave latches undecided). pd then falls at
* 48.25 T and tools/pd_figures.py reads from pd.txt the time to the first calibrated code after this
* second release and checks that four fresh calibration conversions came before it.
* vddl, the cut logic rail, is recorded too: tools/pd_figures.py prints it at the end of the window
* (vddl_end_mv) and fails the run if it has not collapsed there.
* Each block's share (R5): the same blocks again, alone, in their power-down states, each on a
* supply of its own, after the whole converter (so the converter keeps the first mismatch draws);
* share_sum_na is their total, to hold against i_pd_na.
* Power-down entry (design review R11): the charge drawn from vref and from vdd over the two clock
* cycles after pd rises (q_vref_entry_pc, q_vdd_entry_pc), while the converter enters power-down
* mid-conversion; the first cut's MSB drivers shorted vref to ground there (35 pC an entry).
* The comparator's output in power-down (design review R13): cmp_pd_mv, its distance from the nearer
* rail at the end of the window.
* Sources as in the adc bench (architecture, section 5).
.param tclk = {1/6.5e6}
.param trel = {6.25*tclk}
.param tpd = {18.25*tclk}
.param trel2 = {48.25*tclk}
.param tw0 = {35.25*tclk}
.param tw1 = {48.25*tclk-1n}

* ---- the converter and its controller
xdut vdd 0 vref inp inn clk pd trk cal cmp_en wake step
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ mp8 mp7 mp6 mn8 mn7 mn6 clk_d cmp nowsar_analog
.include $ROOT/bench/ctrl_cosim.inc
xctl clk_d pd cmp trk cal cmp_en wake step
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ mp8 mp7 mp6 mn8 mn7 mn6
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 o5 o4 o3 o2 o1 o0
+ nowsar_ctrl_xs vdd={vdd}

vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 50
vclks clks 0 pulse(0 {vdd} {-0.5n} 1n 1n {tclk/2-1n} {tclk})
rclk clks clk 50
vpds pds 0 pwl(0 {vdd} {trel-0.5n} {vdd} {trel+0.5n} 0 {tpd-0.5n} 0 {tpd+0.5n} {vdd}
+ {trel2-0.5n} {vdd} {trel2+0.5n} 0)
rpd pds pd 50
* inputs at plus and minus full scale less a little: the sampler's leakage paths at their widest
vinps inps 0 1.05
vinns inns 0 0.15
rinp inps inp 1k
rinn inns inn 1k

* ---- the blocks alone in power-down, each on its own supply (vs_NAME), for the shares
* logic levels of power-down: pd = 1, wake = 0, clk running into clkgen, every controller output 0
* the comparator runs on the cut rail: alone, it sits on the rail of the pdctl copy below, so its
* share is inside pdctl's (the header's leakage)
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
xs_stp s_0 s_0 s_ga1 s_ga1b s_ga2 s_ga2b s_nf s_vddl 0 stepgen
xs_m8p s_b1 s_b2 s_0 s_0 s_ga1 s_ga1b s_ga2 s_ga2b s_nf s_0 s_r1 s_r2 s_vrefd s_vddl s_drv 0 msbdrv k=4
xs_m8n s_b3 s_b4 s_0 s_0 s_ga1 s_ga1b s_ga2 s_ga2b s_nf s_0 s_r1 s_r2 s_vrefd s_vddl s_drv 0 msbdrv k=4
xs_m7p s_b5 s_b6 s_0 s_0 s_ga1 s_ga1b s_ga2 s_ga2b s_nf s_0 s_r1 s_r2 s_vrefd s_vddl s_drv 0 msbdrv k=2
xs_m7n s_b7 s_b8 s_0 s_0 s_ga1 s_ga1b s_ga2 s_ga2b s_nf s_0 s_r1 s_r2 s_vrefd s_vddl s_drv 0 msbdrv k=2
xs_m6p s_b9 s_b10 s_0 s_0 s_ga1 s_ga1b s_ga2 s_ga2b s_nf s_0 s_r1 s_r2 s_vrefd s_vddl s_drv 0 msbdrv k=1
xs_m6n s_b11 s_b12 s_0 s_0 s_ga1 s_ga1b s_ga2 s_ga2b s_nf s_0 s_r1 s_r2 s_vrefd s_vddl s_drv 0 msbdrv k=1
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
* the power-down levels, from the bench through 50 ohm like the converter's own inputs
vs_hi s_his 0 {vdd}
rs_hi s_his s_hi 50
vs_0 s_0s 0 0
rs_0 s_0s s_0 50
rs_inp inps s_inp 1k
rs_inn inns s_inn 1k
cs_tp s_tp 0 7p
cs_tn s_tn 0 7p

* currents as the sources carry them (A, into the + terminal), then in nA out of the supplies
.meas tran a_vdd avg i(vdd) from={tw0} to={tw1}
.meas tran a_vref avg i(vrefs) from={tw0} to={tw1}
.meas tran a_smp avg i(vsb_smp) from={tw0} to={tw1}
.meas tran a_clk avg i(vsb_clk) from={tw0} to={tw1}
.meas tran a_pdc avg i(vsb_pdc) from={tw0} to={tw1}
.meas tran a_resb avg i(vsb_res) from={tw0} to={tw1}
.meas tran a_resr avg i(vsr_res) from={tw0} to={tw1}
.meas tran a_drvb avg i(vsb_drv) from={tw0} to={tw1}
.meas tran a_drvr avg i(vsr_drv) from={tw0} to={tw1}
.meas tran a_dec avg i(vsr_dec) from={tw0} to={tw1}
.meas tran qe_vdd integ i(vdd) from={tpd} to={tpd+2*tclk}
.meas tran qe_vref integ i(vrefs) from={tpd} to={tpd+2*tclk}
.meas tran q_vdd_entry_pc param='-qe_vdd*1e12'
.meas tran q_vref_entry_pc param='-qe_vref*1e12'
.meas tran v_cmp_pd find v(cmp) at={tw1}
.meas tran cmp_pd_mv param='1e3*min(abs(v_cmp_pd), abs(vdd - v_cmp_pd))'
.meas tran i_vdd_na param='-a_vdd*1e9'
.meas tran i_vref_na param='-a_vref*1e9'
.meas tran i_pd_na param='i_vdd_na + i_vref_na'
.meas tran share_sampler_na param='-a_smp*1e9'
.meas tran share_clkgen_na param='-a_clk*1e9'
.meas tran share_pdctl_na param='-a_pdc*1e9'
.meas tran share_reservoir_na param='-(a_resb + a_resr)*1e9'
.meas tran share_drv_stp_na param='-(a_drvb + a_drvr)*1e9'
.meas tran share_decap_na param='-a_dec*1e9'
.meas tran share_sum_na param='share_sampler_na + share_clkgen_na + share_pdctl_na + share_reservoir_na + share_drv_stp_na + share_decap_na'

.save v(pd) v(trk) v(cal) v(valid) v(cmp) v(xdut.vddl) i(vdd) i(vrefs) i(vsb_smp) i(vsb_clk)
+ i(vsb_pdc) i(vsb_res) i(vsr_res) i(vsb_drv) i(vsr_drv) i(vsr_dec)
.tran 2n {trel2+72*tclk}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let vddl = v(xdut.vddl)
wrdata pd.txt pd trk cal valid vddl
echo "pd: schematic netlists with estimated wire loads; the shares are the blocks alone in their power-down states"
* the run time, for the README's table (design review R6)
rusage time
* batch mode would run the netlist's analysis a second time after this block: stop here
quit
.endc
.end
