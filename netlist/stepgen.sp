* Three-step timer and phase lines, shared by all twelve MSB halves
.subckt stepgen trig dir ga1 ga2 nf vddl vss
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
xp1 q1b q2 p1 vddl vss nor2 wp=0.6u
* p2 = q2d & !q3 & !p1d; q2d and p1d two gates late, so p2's line rises two gates after
* p1's line has fallen, which covers the local gate's inverter on the r1 switches
xq2d q2b q2c vddl vss inv
xq2e q2c q2bd vddl vss inv
xp1d p1 p1c vddl vss inv
xp1e p1c p1d vddl vss inv
xp2 q2bd q3 p1d p2 vddl vss nor3 wp=0.9u
* Take nf = !(q3 & !ga1 & !ga2) three gates after the lines, so that every local switch
* is off before the output stages turn on (a C8 half's ground switch met its r1 switch
* for about 35 fC at slow when nf came before the lines).
xl1a ga1 l1a vddl vss inv
xl1b l1a l1b vddl vss inv
xl1c l1b ga1bd vddl vss inv
xl2a ga2 l2a vddl vss inv
xl2b l2a l2b vddl vss inv
xl2c l2b ga2bd vddl vss inv
* six h gates of 0.15*k + 0.3 um
xnf q3 ga1bd ga2bd nf vddl vss nand3 wn=1.2u wp=0.8u

* DIRECTION
xdi dir dirb vddl vss inv
xdi2 dirb dird vddl vss inv
* ga1 = dir ? p1 : p2, A halves on r1 and B halves on r2; ga2 the other way
xo1 dird p1 dirb p2 ga1x vddl vss aoi22 wn=0.3u wp=0.6u
xo2 dird p2 dirb p1 ga2x vddl vss aoi22 wn=0.3u wp=0.6u

* PHASE LINE BUFFERS
* six pairs' local gates, 7.8 um of gate and the short line in the bank
xg1 ga1x ga1 vddl vss inv wn=0.5u wp=1u
xg2 ga2x ga2 vddl vss inv wn=0.5u wp=1u
.ends stepgen

* Step delay of the rising edge
.subckt stepdly in out vdd vss
* The slow edge is a PMOS ramp: at a third of the NMOS current the node needs a 2 x 2 um
* capacitor, not 5 x 5 um, for the same delay (8.9 ns at tt, 11.9 ns at slow).
xi in inb vdd vss inv
* 0.15/6 um
XMP n inb vdd vdd sg13_lv_pmos w=0.15u l=6u as=0.045p ad=0.045p ps=0.9u pd=0.9u
* fast reset on the falling edge
XMN n inb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* 2 x 2 um
xc n vss cap_cmim w=2u l=2u
* weak long PMOS, so the slow ramp draws little crossbar current
xo n nb vdd vss inv wp=0.15u lpm=2u
xo2 nb out vdd vss inv
.ends stepdly
