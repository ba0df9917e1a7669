* comp_offset bench: comparator offset by bisection, one seed a run
.param vcm=0.58 vid=0 vos=0 alt=0 vstep=1m

* COMPARATOR
* first instance, as in the converter, so seed N draws the comparator of the adc bench's seed N
XDUT inp inn clk outp outn vdd vdd 0 comparator

* SOURCES AND LOADS
VDD vdd 0 {vdd}
VCLK clks 0 PULSE(0 {vdd} 20n 1n 1n 75.9n 153.8n)
RCLK clks clk 50
* alt = 0 holds vid (bisection), alt = 1 gives vos +- vstep, changing sign in mid-reset
VINP inps 0 PWL(0 {vcm + (1-alt)*vid/2 + alt*(vos+vstep)/2}
+ 115n {vcm + (1-alt)*vid/2 + alt*(vos+vstep)/2} 116n {vcm + (1-alt)*vid/2 + alt*(vos-vstep)/2}
+ 268.8n {vcm + (1-alt)*vid/2 + alt*(vos-vstep)/2} 269.8n {vcm + (1-alt)*vid/2 + alt*(vos+vstep)/2}
+ 422.6n {vcm + (1-alt)*vid/2 + alt*(vos+vstep)/2} 423.6n {vcm + (1-alt)*vid/2 + alt*(vos-vstep)/2}
+ 576.4n {vcm + (1-alt)*vid/2 + alt*(vos-vstep)/2} 577.4n {vcm + (1-alt)*vid/2 + alt*(vos+vstep)/2}
+ 730.2n {vcm + (1-alt)*vid/2 + alt*(vos+vstep)/2} 731.2n {vcm + (1-alt)*vid/2 + alt*(vos-vstep)/2}
+ 884n {vcm + (1-alt)*vid/2 + alt*(vos-vstep)/2} 885n {vcm + (1-alt)*vid/2 + alt*(vos+vstep)/2}
+ 1037.8n {vcm + (1-alt)*vid/2 + alt*(vos+vstep)/2} 1038.8n {vcm + (1-alt)*vid/2 + alt*(vos-vstep)/2}
+ 1191.6n {vcm + (1-alt)*vid/2 + alt*(vos-vstep)/2} 1192.6n {vcm + (1-alt)*vid/2 + alt*(vos+vstep)/2}
+ 1345.4n {vcm + (1-alt)*vid/2 + alt*(vos+vstep)/2} 1346.4n {vcm + (1-alt)*vid/2 + alt*(vos-vstep)/2}
+ 1499.2n {vcm + (1-alt)*vid/2 + alt*(vos-vstep)/2} 1500.2n {vcm + (1-alt)*vid/2 + alt*(vos+vstep)/2})
VINN inns 0 PWL(0 {vcm - (1-alt)*vid/2 - alt*(vos+vstep)/2}
+ 115n {vcm - (1-alt)*vid/2 - alt*(vos+vstep)/2} 116n {vcm - (1-alt)*vid/2 - alt*(vos-vstep)/2}
+ 268.8n {vcm - (1-alt)*vid/2 - alt*(vos-vstep)/2} 269.8n {vcm - (1-alt)*vid/2 - alt*(vos+vstep)/2}
+ 422.6n {vcm - (1-alt)*vid/2 - alt*(vos+vstep)/2} 423.6n {vcm - (1-alt)*vid/2 - alt*(vos-vstep)/2}
+ 576.4n {vcm - (1-alt)*vid/2 - alt*(vos-vstep)/2} 577.4n {vcm - (1-alt)*vid/2 - alt*(vos+vstep)/2}
+ 730.2n {vcm - (1-alt)*vid/2 - alt*(vos+vstep)/2} 731.2n {vcm - (1-alt)*vid/2 - alt*(vos-vstep)/2}
+ 884n {vcm - (1-alt)*vid/2 - alt*(vos-vstep)/2} 885n {vcm - (1-alt)*vid/2 - alt*(vos+vstep)/2}
+ 1037.8n {vcm - (1-alt)*vid/2 - alt*(vos+vstep)/2} 1038.8n {vcm - (1-alt)*vid/2 - alt*(vos-vstep)/2}
+ 1191.6n {vcm - (1-alt)*vid/2 - alt*(vos-vstep)/2} 1192.6n {vcm - (1-alt)*vid/2 - alt*(vos+vstep)/2}
+ 1345.4n {vcm - (1-alt)*vid/2 - alt*(vos+vstep)/2} 1346.4n {vcm - (1-alt)*vid/2 - alt*(vos-vstep)/2}
+ 1499.2n {vcm - (1-alt)*vid/2 - alt*(vos-vstep)/2} 1500.2n {vcm - (1-alt)*vid/2 - alt*(vos+vstep)/2})
RINP inps inp 1k
RINN inns inn 1k
* DAC top plates, 2.4 pF a side
XCDP inp 0 cap_cmim w=40u l=40u
XCDN inn 0 cap_cmim w=40u l=40u
CLP outp 0 10f
CLN outn 0 10f

.control
set num_threads=1

* BISECTION
* 15 trials of two strobes leave 5 uV of the +-80 mV search
* The second decision is read at 249 ns, the end of its evaluation, and outp = 1 puts the flip
* point below vid.
set lo = -0.08
set hi = 0.08
repeat 15
  let mid = ($lo + $hi)/2
  alterparam vid = $&mid
  reset
  save v(outp) v(vdd)
  tran 0.1n 250n
  linearize v(outp) v(vdd)
  let vh = v(vdd)[0]/2
  let vo = v(outp)[2490]
  if vo > vh
    set hi = $&mid
  else
    set lo = $&mid
  end
  destroy all
end
let vos = ($lo + $hi)/2
* vos_mv: the comparator decides as an ideal one fed vid - vos
let vos_mv = vos*1000
set vos_v = $&vos

* TEN DECISIONS NEAR THE FLIP POINT
* vos +- 1 mV, alternating, on a uniform 20 ps grid
alterparam alt = 1
alterparam vos = $vos_v
reset
save v(clks) v(clk) v(outp) v(outn) v(vdd) i(VDD) i(VCLK)
tran 0.02n 1560n
linearize v(clks) v(clk) v(outp) v(outn) v(vdd) i(VDD) i(VCLK)
let dt = 0.02e-9
let vh = v(vdd)[0]/2
let ioff = 20e-9/dt
let iper = 153.8e-9/dt
let errors = 0
let tworst = 0
let k = 0
repeat 10
* from 2 ns before this strobe's edge to 73 ns after it
  let i0 = floor(ioff + k*iper - 100)
  let i1 = i0 + 3750
  let ir = i1 - 50
  let wclk = v(clk)[i0,i1]
  if k % 2 = 0
    let wwin = v(outp)[i0,i1]
    let wlose = v(outn)[i0,i1]
  else
    let wwin = v(outn)[i0,i1]
    let wlose = v(outp)[i0,i1]
  end
  let nw = length(wwin) - 1
  if wwin[nw] < vh or wlose[nw] > vh
    let errors = errors + 1
  end
* t_dec_ns: clock at vdd/2 to the winning output at vdd/2
* The first strobe is left out, because its output may start high from the operating point.
  let td = (mean(wwin lt vh) - mean(wclk lt vh))*length(wwin)*dt
  if k > 0 and td > tworst
    let tworst = td
  end
  let k = k + 1
end
let i0 = floor(ioff - 100)
let i1 = floor(ioff + 10*iper - 100)
* e_dec_fj: comparator supply energy a decision
let qdd = mean(i(VDD)[i0,i1])*(i1 - i0)*dt
let e_dec_fj = -qdd*v(vdd)[0]/10*1e15
* e_clk_fj: clock charge on rising edges times vdd, what a CMOS clock driver spends
let iclk = -i(VCLK)
let iclkp = iclk*(iclk gt 0)
let e_clk_fj = mean(iclkp[i0,i1])*(i1 - i0)*dt*v(vdd)[0]/10*1e15
let t_dec_ns = tworst*1e9
echo "dec_errors = $&errors"
echo "t_dec_ns = $&t_dec_ns"
echo "e_dec_fj = $&e_dec_fj"
echo "e_clk_fj = $&e_clk_fj"
* Leave vos_mv out, so that the run fails, if the flip point is at the search's edge or a decision
* at +-1 mV is wrong.
if abs(vos) >= 0.079
  echo "error: the flip point lies outside the +-80 mV search"
else
  if errors > 0
    echo "error: wrong decisions at the flip point +- 1 mV"
  else
    echo "vos_mv = $&vos_mv"
  end
end
.endc
.end
