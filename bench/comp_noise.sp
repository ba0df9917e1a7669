* comp_noise bench: comparator input-referred noise, a .noise estimate of the integration phase
* vcm at the top of the 0.54 to 0.62 V range, where the estimate is largest
.param vcm=0.62 rforce=1e15 clklo=0 vpq=1.0

* COMPARATOR
XDUT inp inn clk outp outn vdd vdd 0 comparator

* SOURCES AND LOADS
* The source resistors are noiseless, since their noise is not the comparator's.
VDD vdd 0 {vdd}
VCLK clks 0 PULSE({clklo} {vdd} 5n 1n 1n 75.9n 153.8n)
RCLK clks clk 50 noisy=0
VINP inps 0 DC {vcm} AC 1
VINN inns 0 DC {vcm}
RINP inps inp 1k noisy=0
RINN inns inn 1k noisy=0
* DAC top plates, 2.4 pF a side
XCDP inp 0 cap_cmim w=40u l=40u
XCDN inn 0 cap_cmim w=40u l=40u
CLP outp 0 10f
CLN outn 0 10f

* INTEGRATION-PHASE HOLD
* Open (1e15 ohm) in the transient and 1 mohm for .noise, which freezes dp, dn, xp and xn at their
* integration-phase levels.
VFP fp 0 {vpq}
VFN fn 0 {vpq}
RFP xdut.dp fp {rforce} noisy=0
RFN xdut.dn fn {rforce} noisy=0
VFX fx 0 {vdd}
RFXP xdut.xp fx {rforce} noisy=0
RFXN xdut.xn fx {rforce} noisy=0
* drain current sensing, 1 V/A
HSP hp 0 VFP 1
HSN hn 0 VFN 1

* KLU gives wrong .noise results
.options sparse

.control
set num_threads=1

* WINDOW FROM ONE STROBE
* T from the clock's edge to the mean of xp and xn 5 % below vdd
save v(clk) v(vdd) v(xdut.dp) v(xdut.dn) v(xdut.xp) v(xdut.xn)
tran 0.01n 40n
let vddv = v(vdd)[0]
let vhalf = vddv/2
let xmean = (v(xdut.xp) + v(xdut.xn))/2
let pmean = (v(xdut.dp) + v(xdut.dn))/2
let xend = 0.95*vddv
meas tran t_edge when v(clk)=$&vhalf rise=1
meas tran t_end when xmean=$&xend fall=1
meas tran pend find pmean at=$&t_end
let tint = t_end - t_edge
let vmid = (vddv + pend)/2
set tint_s = $&tint
let tint_ns = tint*1e9
echo "t_int_ns = $&tint_ns"

* FROZEN OPERATING POINT
* clock high, dp and dn at mid-swing, xp and xn at vdd
alterparam rforce=1e-3
alterparam clklo=$&vddv
alterparam vpq=$&vmid
reset
op
let id_ua = -i(vfp)*1e6
echo "id_ua = $&id_ua"

* NOISE OF THE DIFFERENTIAL DRAIN CURRENT
* vn^2 = integral of S(f) sinc^2(pi f T) df / gm^2 from 1 kHz, gm from the lowest frequency
noise v(hp,hn) vinp dec 40 1k 1T
setplot noise1
let gm = onoise_spectrum[0]/inoise_spectrum[0]
let x = pi*frequency*$tint_s
let s = onoise_spectrum^2*(sin(x)/x)^2/gm^2
let vn2 = integ(s)
let n = length(vn2) - 1
let vn_mv = 1000*sqrt(vn2[n])
let gm_us = gm*1e6
let iwhite_pa = onoise_spectrum[n/2]*1e12
echo "gm_us = $&gm_us"
echo "i_white_pa = $&iwhite_pa"
echo "note: vn_mv is a .noise estimate (integration phase, window t_int_ns), not a periodic noise analysis"
echo "vn_mv = $&vn_mv"
.endc
.end
