* stepgen: the one three-step timer shared by all twelve MSB halves (design review R5).
* trig rises at a falling clock edge where an MSB moves (f0, f1, f2, f9) and falls at the next rising
* edge. q1 follows trig; q2 rises one step delay after q1, q3 one more after q2; all fall at once when
* trig falls. Plain inverters and no bias current: each delay is a long-channel NMOS discharging a
* small cap_cmim, about 12 ns at tt and under 20 ns at slow, so the last step (q3) starts within
* 40 ns of the edge and leaves >= 37 ns of the 77 ns window to settle (architecture, section 4).
* All of it runs on vddl, cut in power-down; pd forces every output low.
.subckt stepgen trig pd q1 q2 q2b q3 vddl vss
xi0 pd pdb vddl vss inv
xt1 trig pdb q1b vddl vss nand2
xt2 q1b q1 vddl vss inv wn=0.6u wp=1.2u
xd1 q1 d1 vddl vss stepdly
xa2 q1 d1 q2bi vddl vss nand2
xa3 q2bi q2 vddl vss inv wn=0.6u wp=1.2u
xa4 q2 q2b vddl vss inv wn=0.6u wp=1.2u
xd2 q2 d2 vddl vss stepdly
xa5 q2 d2 q3b vddl vss nand2
xa6 q3b q3 vddl vss inv wn=0.6u wp=1.2u
.ends stepgen

* one step delay: a rising input discharges node n through a long, narrow NMOS (slow); a falling input
* recharges it through a normal PMOS (fast), so the delay applies to the rising edge only.
.subckt stepdly in out vdd vss
* L = 2 um, W = 0.15 um: a few uA into 25 fF gives about 12 ns at tt
XMN n in vss vss sg13_lv_nmos w=0.15u l=6u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMP n in vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
* the timing capacitor: 4 x 4 um cap_cmim, about 24 fF
xc n vss cap_cmim w=5u l=5u
xo n out vdd vss inv
.ends stepdly
