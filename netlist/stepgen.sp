* Three-step timer and phase lines, shared by all twelve MSB halves
.subckt stepgen trig dir ga1 ga1b ga2 ga2b nf vddl vss
* trig is the controller's step, dir its trk (1 at f9, where moved pairs come back up)
* on vddl, all outputs 0 in power-down

* TIMER
* q1 follows trig, q2 and q3 one step delay apart; all fall with trig
xi0 trig tb vddl vss inv
xi1 tb q1 vddl vss inv
xi2 q1 q1b vddl vss inv
* The delayed input drives the NAND's top NMOS, so the inner node is already at 0 when
* the delay ends. With it at the bottom every msbstep stop at ss_passive_bcs fell here
* (design note 27).
xd1 q1 d1 vddl vss stepdly
xa2 d1 q1 q2b vddl vss nand2
xa3 q2b q2 vddl vss inv
xd2 q2 d2 vddl vss stepdly
xa5 d2 q2 q3b vddl vss nand2
xa6 q3b q3 vddl vss inv

* PHASES
* each waits for the one before
* p1 = q1 & !q2, four gates after trig, after the output stages turn off
xp1 q1b q2 p1 vddl vss nor2
* p2 = q2d & !q3 & !p1; q2d two gates late, so p2 rises after p1 starts to fall
xq2d q2b q2c vddl vss inv
xq2e q2c q2bd vddl vss inv
xp2 q2bd q3 p1 p2 vddl vss nor3
* Take nf = !(q3 & ga1b & ga2b) after the phase buffers: from the phases before them,
* a C8 half's ground switch met its r1 switch for about 35 fC at slow (msbstep).
* twice the minimum for six h gates
xnf q3 ga1b ga2b nf vddl vss nand3 wn=1.8u wp=1.2u

* DIRECTION
xdi dir dirb vddl vss inv
xdi2 dirb dird vddl vss inv
* ga1 = dir ? p1 : p2, A halves on r1 and B halves on r2; ga2 the other way
xo1 dird p1 dirb p2 ga1x vddl vss aoi22
xo2 dird p2 dirb p1 ga2x vddl vss aoi22

* PHASE LINE BUFFERS
* six pairs' switches: 20 um of NMOS on ga1, 40 um of PMOS on ga1b
xg1 ga1x ga1 vddl vss inv wn=2u wp=4u
xg1b ga1 ga1b vddl vss inv wn=3u wp=6u
xg2 ga2x ga2 vddl vss inv wn=2u wp=4u
xg2b ga2 ga2b vddl vss inv wn=3u wp=6u
.ends stepgen

* Step delay of the rising edge
.subckt stepdly in out vdd vss
* 0.15/6 um: about 7 uA into 24 fF, 8 to 10 ns at tt and under 20 ns at slow, so the
* last step starts within 40 ns and has 37 ns of the 77 ns window to settle
XMN n in vss vss sg13_lv_nmos w=0.15u l=6u as=0.045p ad=0.045p ps=0.9u pd=0.9u
* fast recharge on the falling edge
XMP n in vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
* 5 x 5 um, about 24 fF
xc n vss cap_cmim w=5u l=5u
xo n out vdd vss inv
.ends stepdly
