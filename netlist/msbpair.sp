* MSB pair driver, the two halves that one DAC bit moves
.subckt msbpair bota botb go mv ga1 ga1b ga2 ga2b nf pdb r1 r2 vref vddl vdd vss k=4
* k = 4 for C8 (128 Cu, 1.7 pF a half), 2 for C7, 1 for C6

* DECODE
* go and mv change at the same edge, so go reaches the data gates through two long
* inverters, after the output stages are off (design notes 19 and 42).
* L = 0.4 um, three minimum delays: margin three gates less 0.014 ns
xgo go gob vddl vss inv
xgo2 gob god vddl vss inv lnm=0.4u lpm=0.4u
xgo3 god gobd vddl vss inv lnm=0.4u lpm=0.4u
* gA = go | pd, gB = !go | pd
* 0.3 ns edge into 4*k um of gate
xga gobd pdb ga vdd vss nand2 wn={0.3u*k+0.3u} wp={0.3u*k+0.3u}
xgb god pdb gb vdd vss nand2 wn={0.3u*k+0.3u} wp={0.3u*k+0.3u}
* h = !(mv & nf) into 8.4*k um of gate
* mv high over the step window, nf low from the final phase
xh mv nf h vdd vss nand2 wn={0.3u*k+0.3u} wp={0.3u*k+0.3u}
xhb h hb vdd vss inv wn={0.3u*k+0.3u} wp={0.6u*k+0.3u}

* OUTPUT STAGES
* Tri-state inverters from vref, on while h = 1; one data gate drives both devices,
* so vref and ground never conduct together. In power-down h = 1 and gA = gB = 1
* put both halves on ground however far vddl falls.
* go = 0 rests the A half at vref and the B half at 0
* tau <= 2.5 ns at slow on 1.7 pF: 1.4 kohm, two in series
* PMOS 3*k um at |Vgs| = vref, NMOS 1*k um at vdd
XPA1 xa ga vref vdd sg13_lv_pmos w={3u*k} l=0.13u as={3u*k*0.3u} ad={3u*k*0.3u} ps={2*(3u*k+0.3u)} pd={2*(3u*k+0.3u)}
XPA2 bota hb xa vdd sg13_lv_pmos w={3u*k} l=0.13u as={3u*k*0.3u} ad={3u*k*0.3u} ps={2*(3u*k+0.3u)} pd={2*(3u*k+0.3u)}
XNA2 bota h ya vss sg13_lv_nmos w={1u*k} l=0.13u as={1u*k*0.3u} ad={1u*k*0.3u} ps={2*(1u*k+0.3u)} pd={2*(1u*k+0.3u)}
XNA1 ya ga vss vss sg13_lv_nmos w={1u*k} l=0.13u as={1u*k*0.3u} ad={1u*k*0.3u} ps={2*(1u*k+0.3u)} pd={2*(1u*k+0.3u)}
XPB1 xb gb vref vdd sg13_lv_pmos w={3u*k} l=0.13u as={3u*k*0.3u} ad={3u*k*0.3u} ps={2*(3u*k+0.3u)} pd={2*(3u*k+0.3u)}
XPB2 botb hb xb vdd sg13_lv_pmos w={3u*k} l=0.13u as={3u*k*0.3u} ad={3u*k*0.3u} ps={2*(3u*k+0.3u)} pd={2*(3u*k+0.3u)}
XNB2 botb h yb vss sg13_lv_nmos w={1u*k} l=0.13u as={1u*k*0.3u} ad={1u*k*0.3u} ps={2*(1u*k+0.3u)} pd={2*(1u*k+0.3u)}
XNB1 yb gb vss vss sg13_lv_nmos w={1u*k} l=0.13u as={1u*k*0.3u} ad={1u*k*0.3u} ps={2*(1u*k+0.3u)} pd={2*(1u*k+0.3u)}

* RESERVOIR SWITCHES
* vref, r2, r1, 0 and back ("Low-power analog-to-digital conversion", section 6.3.6)
* window and phase line in series, off while h = 1
* ga1: A on r1, B on r2; ga2 the other way
* r1 by NMOS, Vgs >= 0.75 V at slow: 1.2*k um
* r2 by PMOS, |Vgs| >= 0.67 V (NMOS 0.41 V): 2.4*k um
XNA3 bota hb ra1 vss sg13_lv_nmos w={1.2u*k} l=0.13u as={1.2u*k*0.3u} ad={1.2u*k*0.3u} ps={2*(1.2u*k+0.3u)} pd={2*(1.2u*k+0.3u)}
XNA4 ra1 ga1 r1 vss sg13_lv_nmos w={1.2u*k} l=0.13u as={1.2u*k*0.3u} ad={1.2u*k*0.3u} ps={2*(1.2u*k+0.3u)} pd={2*(1.2u*k+0.3u)}
XPA3 bota h ra2 vdd sg13_lv_pmos w={2.4u*k} l=0.13u as={2.4u*k*0.3u} ad={2.4u*k*0.3u} ps={2*(2.4u*k+0.3u)} pd={2*(2.4u*k+0.3u)}
XPA4 ra2 ga2b r2 vdd sg13_lv_pmos w={2.4u*k} l=0.13u as={2.4u*k*0.3u} ad={2.4u*k*0.3u} ps={2*(2.4u*k+0.3u)} pd={2*(2.4u*k+0.3u)}
XNB3 botb hb rb1 vss sg13_lv_nmos w={1.2u*k} l=0.13u as={1.2u*k*0.3u} ad={1.2u*k*0.3u} ps={2*(1.2u*k+0.3u)} pd={2*(1.2u*k+0.3u)}
XNB4 rb1 ga2 r1 vss sg13_lv_nmos w={1.2u*k} l=0.13u as={1.2u*k*0.3u} ad={1.2u*k*0.3u} ps={2*(1.2u*k+0.3u)} pd={2*(1.2u*k+0.3u)}
XPB3 botb h rb2 vdd sg13_lv_pmos w={2.4u*k} l=0.13u as={2.4u*k*0.3u} ad={2.4u*k*0.3u} ps={2*(2.4u*k+0.3u)} pd={2*(2.4u*k+0.3u)}
XPB4 rb2 ga1b r2 vdd sg13_lv_pmos w={2.4u*k} l=0.13u as={2.4u*k*0.3u} ad={2.4u*k*0.3u} ps={2*(2.4u*k+0.3u)} pd={2*(2.4u*k+0.3u)}
.ends msbpair
