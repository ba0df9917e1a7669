* stepgen: the one three-step timer shared by all twelve MSB halves (design review R5), and the phase
* lines of step-wise charging (design review R10).
* trig (the controller's step) rises at a falling clock edge where an MSB pair moves (f0, f1, f2, f9)
* and falls at the next rising edge; dir (the controller's trk) tells the direction: 0 at f0..f2,
* where the moving pair's A half goes down, 1 at f9, where the pairs that moved come back up.
* q1 follows trig; q2 rises one step delay after q1, q3 one more after q2; all fall when trig falls.
* Each delay is a long-channel NMOS discharging a small cap_cmim, about 8 to 10 ns at tt and under
* 20 ns at slow, so the last step starts within 40 ns of the edge and leaves >= 37 ns of the 77 ns
* window to settle (architecture, section 4). Plain gates, no bias current.
* Phases, each enabled only once the one before it has ended (an interlock, whatever the corner):
*   p1 = q1 & !q2          first reservoir (the A half's r2 going down, r1 going up)
*   p2 = q2d & !q3 & !p1   second reservoir; q2d is q2 two gates later, so p2's line rises at least
*                          two gates after p1's line has started to fall (both pass equal gates)
*   nf = !(q3 & ga1b & ga2b)  "not final", to every pair driver (msbdrv), whose output stage takes
*                          h = !(mv & nf): the final level is enabled only once the phase lines
*                          themselves, the last gates of their buffers, are off (msbstep: with nf
*                          taken from the phases before the buffers, the ground switch of a C8 half
*                          met its r1 switch for about 35 fC at slow)
* p1 starts four gates after trig, while the pair drivers turn their output stages off one to two
* gates after the move flag mv, which the controller raises with trig: the output stage is off before
* the first reservoir switch closes. At the end of the window mv falls with trig and holds the pair
* at its level (h = 1) before q1..q3 fall.
* Phase lines: ga1 = "A halves on r1, B halves on r2" = dir ? p1 : p2; ga2 = the other one. Each is
* an AOI22 on the phases and dir, then two inverters sized for the twelve series switches they drive
* (ga1: 6 NMOS of 1.2*k um, 20 um in all; ga1b: 6 PMOS of 2.4*k um, 40 um).
* All of it runs on vddl, cut in power-down, where every output is 0; the pair drivers are safe in
* that state on their own (msbdrv: h = 1 on vdd).
.subckt stepgen trig dir ga1 ga1b ga2 ga2b nf vddl vss
* ---- the timer
xi0 trig tb vddl vss inv
xi1 tb q1 vddl vss inv
xi2 q1 q1b vddl vss inv
* the delayed input of each NAND (d1, d2, the late, slow edge) drives its top NMOS, next to the output,
* and q1, q2 (high long before) the bottom one: the stack's inner node is then already at 0 when the
* delay ends. With d on the bottom NMOS that node sat at vddl - Vt, both devices in weak inversion,
* until the slow ramp turned the bottom one on and emptied it at once (charge sharing onto q2b, q3b);
* every stop of msbstep at ss_passive_bcs fell there (doc/design-notes.md 27)
xd1 q1 d1 vddl vss stepdly
xa2 d1 q1 q2b vddl vss nand2
xa3 q2b q2 vddl vss inv
xd2 q2 d2 vddl vss stepdly
xa5 d2 q2 q3b vddl vss nand2
xa6 q3b q3 vddl vss inv
* ---- phases, interlocked
xp1 q1b q2 p1 vddl vss nor2
xq2d q2b q2c vddl vss inv
xq2e q2c q2bd vddl vss inv
xp2 q2bd q3 p1 p2 vddl vss nor3
* nf drives the six pairs' h gates (about 6 * 0.6*k um of gate): a nand3 at twice the minimum
xnf q3 ga1b ga2b nf vddl vss nand3 wn=1.8u wp=1.2u
* ---- direction: dir through the block's own inverters
xdi dir dirb vddl vss inv
xdi2 dirb dird vddl vss inv
* ga1b0 = !(dir & p1 | !dir & p2), ga2b0 = !(dir & p2 | !dir & p1)
xo1 dird p1 dirb p2 ga1x vddl vss aoi22
xo2 dird p2 dirb p1 ga2x vddl vss aoi22
xg1 ga1x ga1 vddl vss inv wn=2u wp=4u
xg1b ga1 ga1b vddl vss inv wn=3u wp=6u
xg2 ga2x ga2 vddl vss inv wn=2u wp=4u
xg2b ga2 ga2b vddl vss inv wn=3u wp=6u
.ends stepgen

* one step delay: a rising input discharges node n through a long, narrow NMOS (slow); a falling input
* recharges it through a normal PMOS (fast), so the delay applies to the rising edge only.
.subckt stepdly in out vdd vss
* L = 6 um, W = 0.15 um: about 7 uA at first into 24 fF: about 8 to 10 ns at tt, under 20 ns at slow
XMN n in vss vss sg13_lv_nmos w=0.15u l=6u as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMP n in vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
* the timing capacitor: 5 x 5 um cap_cmim, about 24 fF
xc n vss cap_cmim w=5u l=5u
xo n out vdd vss inv
.ends stepdly
