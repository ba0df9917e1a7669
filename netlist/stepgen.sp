* Three-step timer and phase lines, shared by all twelve MSB halves
.subckt stepgen trig dir ga1 ga2 nf vddl vss
* trig is the controller's step, dir its trk (1 at f9, where moved pairs come back up)
* on vddl, all outputs 0 in power-down

* TIMER
* q1 follows trig, q2 and q3 one step delay apart. Each delay resets from the one before,
* so at the fall of trig q1, q2 and q3 fall in that order.
* narrowest, to load the controller's step least
xi0 trig tb vddl vss inv wn=0.15u wp=0.3u
xi1 tb q1 vddl vss inv
* phase 1, 8.4 ns at tt and 18.7 ns at slow
xd1 q1 tb q2b q2 vddl vss stepdly cw=1.4u
* phase 2, 8.1 ns at tt and 19.0 ns at slow
xd2 q2 q2b q3b q3 vddl vss stepdly cw=1.5u

* LINE SENSE
* lo = 1 once the line is under 0.57 V at tt, just below the local gates' 0.59 V
xs1 ga1 lo1 vddl vss inv wn=0.3u wp=0.15u
xs2 ga2 lo2 vddl vss inv wn=0.3u wp=0.15u

* PHASE SELECT
* p1 = q1 & !q2 and p2 = q2 & !q3, taken inside the select gates
* ga1 = (dir ? p1 : p2) & lo2, ga2 = (dir ? p2 : p1) & lo1. Each line waits for the other
* to be sensed low, so the two reservoir phases never overlap whatever the skew of p1 and p2.
* dir comes with trig at f9 and reaches the select gates one gate before q1.
xdi dir dirb vddl vss inv
xo1 lo2 dir q1 q2b dirb q2 q3b ga1x vddl vss phsel
xo2 lo1 dirb q1 q2b dir q2 q3b ga2x vddl vss phsel

* PHASE LINE BUFFERS
* 54 fF a line (the bank's wiring and six pairs' local gates), 0.4 ns edges at tt
xg1 ga1x ga1 vddl vss inv wn=0.35u wp=0.7u
xg2 ga2x ga2 vddl vss inv wn=0.35u wp=0.7u
* nf = !(q3 & lo1 & lo2), the final phase once both lines are sensed low
* 62 fF, 0.5 ns fall at tt
xnf lo1 lo2 q3 nf vddl vss nand3 wn=0.75u wp=0.5u
.ends stepgen

* Phase select, y = !(en & (a1 & a2 & a3 | b1 & b2 & b3))
.subckt phsel en a1 a2 a3 b1 b2 b3 y vdd vss wn=0.3u wp=0.3u
* narrow, because y drives only the line buffer and its edge sets no margin
* PULL-UP
XMP0 y en vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
XMPA1 n1 a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
XMPA2 n1 a2 vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
XMPA3 n1 a3 vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
XMPB1 y b1 n1 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
XMPB2 y b2 n1 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
XMPB3 y b3 n1 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
* PULL-DOWN
* four in series, the enable on top because in phase 2 it comes last
XMN0 y en m vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
XMNA1 m a1 na1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
XMNA2 na1 a2 na2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
XMNA3 na2 a3 vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
XMNB1 m b1 nb1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
XMNB2 nb1 b2 nb2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
XMNB3 nb2 b3 vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
.ends phsel

* Step delay of the rising edge, from in (and its complement inb) to out
.subckt stepdly in inb outb out vdd vss cw=2u
* The slow edge is a PMOS ramp on n. n drives one NMOS onto outb, which in holds high
* until the step, so no device conducts across the slow ramp.
* Thick oxide, for less gate charge. A step at tt took 33 fJ and 8.8 ns, against 54 fJ and
* 7.9 ns with a thin 0.15/6 um device. 0.3 um is the kit's narrowest.
XMP n inb vdd vdd sg13_hv_pmos w=0.3u l=4u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* fast reset on the falling edge
XMN n inb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xc n vss cap_cmim w={cw} l={cw}
* SENSE
* 0.2 um, for the least load on n and outb
XMS outb n vss vss sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1u pd=1u
XMC outb in vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1u pd=1u
xo outb out vdd vss inv
.ends stepdly
