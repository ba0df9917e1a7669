* comp_noise: comparator input-referred noise, a .noise estimate of the integration phase
*
* ngspice has no periodic noise analysis and its devices are silent in a transient, so this is an
* estimate, and the deck prints a line saying so. Method:
*  1. A transient of one strobe at zero differential input gives the integration window T: from the
*     clock's rising edge (vdd/2) to the moment the latch takes over, taken as the mean of xp and xn
*     falling 5% of vdd. It also gives the level pend that dp and dn have reached then.
*  2. The circuit is re-read with the clock held high and dp, dn held at the middle of their swing,
*     (vdd + pend)/2, and xp, xn at vdd, through 0 V sources that sense the drain currents: the
*     operating point of the integration phase, frozen. Holding the nodes is a bench device only
*     (1 mohm, noiseless); in step 1 the same resistors are 1e15 ohm, open.
*  3. .noise gives the spectral density S(f) of the differential drain current i(dp) - i(dn), and
*     the transconductance gm = onoise/inoise at the lowest frequency (1 kHz).
*  4. Integrating a current over a window T is a filter |H(f)| = T*|sinc(pi f T)|, and the signal
*     after it is gm*vin*T, so vn^2 = integral of S(f)*sinc^2(pi f T) df / gm^2 from 1 kHz to 1 THz.
*     Flicker noise below 1 kHz is left out: the converter calibrates its offset at every wake-up and
*     is awake well under 1 ms, so slower noise is a part of the offset that calibration removes.
* It covers the input pair and whatever else sends noise current into dp and dn while they integrate
* (the latch NMOS, just below threshold); the latch's noise during regeneration is not in it, and
* the input pair goes on integrating after T, which this window leaves out: the first makes the
* estimate low, the second high.
*
* Hand check (figures printed by this deck). tt, 27 C, 1.2 V: gm = 123.7 uS at ID = 5.31 uA a side
* (gm/ID = 23), T = 1.956 ns; the white part of S is (1.714 pA)^2/Hz = 2*4kT*gamma*gm with
* gamma = 0.72, the model's value in moderate inversion. White noise alone:
* vn^2 = S/(2*T*gm^2) = 4kT*gamma/(gm*T) = 1.658e-20*0.72/(123.7e-6*1.956e-9) = 4.9e-8 V^2,
* vn = 0.222 mV; the deck prints 0.224 mV, the rest flicker noise. ff, 85 C, 1.32 V: gm = 154.3 uS,
* T = 1.204 ns, gamma = 0.75, 0.283 mV by hand, 0.284 mV printed. In terms of the design it is
* 4kT*gamma/((gm/ID)*Cint*dV), with Cint = ID*T/dV = 28 fF at ff.
* Cross-check, run once outside CI at ff: a transient of 200 strobes with the same white drain noise
* injected at dp and dn (trnoise current sources, 20 ps steps) decided outp = 1 in 87 of 200 at zero
* input and 182 of 200 at +0.3 mV, that is 0.20 to 0.22 mV rms: the window T, which stops at the
* start of regeneration, makes this estimate 30 to 40% high for the input pair.
*
* Inputs at a 0.62 V common mode, the top of the 0.54 to 0.62 V range, where the estimate is largest
* (ff: 0.281, 0.282, 0.284 mV at 0.54, 0.58, 0.62 V). Each input through 1 kohm (noiseless here: the
* source's noise is not the comparator's) onto the DAC's capacitance, 2.4 pF of cap_cmim a side;
* clock through 50 ohm; outputs loaded with 10 fF.

.param vcm=0.62 rforce=1e15 clklo=0 vpq=1.0

XDUT inp inn clk outp outn vdd vdd 0 comparator

VDD vdd 0 {vdd}
VCLK clks 0 PULSE({clklo} {vdd} 5n 1n 1n 75.9n 153.8n)
RCLK clks clk 50 noisy=0
VINP inps 0 DC {vcm} AC 1
VINN inns 0 DC {vcm}
RINP inps inp 1k noisy=0
RINN inns inn 1k noisy=0
XCDP inp 0 cap_cmim w=40u l=40u
XCDN inn 0 cap_cmim w=40u l=40u
CLP outp 0 10f
CLN outn 0 10f

* Step 2's holding branches: open in the transient, closed for the noise operating point.
VFP fp 0 {vpq}
VFN fn 0 {vpq}
RFP xdut.dp fp {rforce} noisy=0
RFN xdut.dn fn {rforce} noisy=0
VFX fx 0 {vdd}
RFXP xdut.xp fx {rforce} noisy=0
RFXN xdut.xn fx {rforce} noisy=0
* Noiseless sensing of the two drain currents, 1 V/A.
HSP hp 0 VFP 1
HSN hn 0 VFN 1

* KLU gives wrong .noise results: the sparse solver.
.options sparse

.control
set num_threads=1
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

alterparam rforce=1e-3
alterparam clklo=$&vddv
alterparam vpq=$&vmid
reset
op
let id_ua = -i(vfp)*1e6
echo "id_ua = $&id_ua"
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
