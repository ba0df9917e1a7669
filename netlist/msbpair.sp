* MSB pair driver, the two halves that one DAC bit moves
.subckt msbpair bota botb go mv ga1 ga2 nf pdb r1 r2 vref vddl vdd vss k=4
* k = 4 for C8 (128 Cu, 1.7 pF a half), 2 for C7, 1 for C6

* DECODE
* go and mv change at the same edge, so go reaches the data gates through two long
* inverters, after the output stages are off (design notes 19 and 42).
* L = 0.4 um, three minimum delays: margin three gates less 0.014 ns
* on vddl with the body on vdd, so they share the decode's well (3.5 um narrower band)
XGOP gob go vddl vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XGON gob go vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XGO2P god gob vddl vdd sg13_lv_pmos w=0.6u l=0.4u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XGO2N god gob vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XGO3P gobd god vddl vdd sg13_lv_pmos w=0.6u l=0.4u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XGO3N gobd god vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* gA = go | pd, gB = !go | pd
* 4*k um of gate, moved while the stage is held off, some 20 ns before h rises
xga gobd pdb ga vdd vss nand2 wn={0.15u*k+0.3u} wp={0.15u*k+0.3u}
xgb god pdb gb vdd vss nand2 wn={0.15u*k+0.3u} wp={0.15u*k+0.3u}
* h = !(mv & nf), the pair's step window
* mv high over the step window, nf low from the final phase
* into 2*k um of output gate and the window inverter
xh mv nf h vdd vss nand2 wn={0.15u*k+0.3u} wp={0.15u*k+0.3u}
* into 6*k um of output gate and the two local phase gates, half the former width
* (msbstep's shoot_fc under 0.01 fC at tt and slow)
xhb h hb vdd vss inv wn={0.15u*k+0.3u} wp={0.3u*k+0.3u}

* LOCAL PHASE GATES
* The shared phase lines see only these gates' inputs, and a reservoir switch's gate
* swings only when its pair steps. On vdd, so in power-down hb = 0 holds every
* reservoir switch off however far vddl falls.
* s1 = hb & ga1: A half on r1, B half on r2
xs1 hb ga1 s1b vdd vss nand2 wn={0.15u*k+0.3u} wp={0.15u*k+0.3u}
xs1i s1b s1 vdd vss inv
* s2 = hb & ga2: A half on r2, B half on r1
xs2 hb ga2 s2b vdd vss nand2 wn={0.15u*k+0.3u} wp={0.15u*k+0.3u}
xs2i s2b s2 vdd vss inv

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
* one device a path, gated by its local phase gate
* r1 by NMOS, Vgs >= 0.75 V at slow: 0.6*k um, the Ron of the former 1.2*k um pair in series
* r2 by PMOS, |Vgs| >= 0.67 V (NMOS 0.41 V): 1.2*k um, likewise
XNA3 bota s1 r1 vss sg13_lv_nmos w={0.6u*k} l=0.13u as={0.6u*k*0.3u} ad={0.6u*k*0.3u} ps={2*(0.6u*k+0.3u)} pd={2*(0.6u*k+0.3u)}
XPA3 bota s2b r2 vdd sg13_lv_pmos w={1.2u*k} l=0.13u as={1.2u*k*0.3u} ad={1.2u*k*0.3u} ps={2*(1.2u*k+0.3u)} pd={2*(1.2u*k+0.3u)}
XNB3 botb s2 r1 vss sg13_lv_nmos w={0.6u*k} l=0.13u as={0.6u*k*0.3u} ad={0.6u*k*0.3u} ps={2*(0.6u*k+0.3u)} pd={2*(0.6u*k+0.3u)}
XPB3 botb s1b r2 vdd sg13_lv_pmos w={1.2u*k} l=0.13u as={1.2u*k*0.3u} ad={1.2u*k*0.3u} ps={2*(1.2u*k+0.3u)} pd={2*(1.2u*k+0.3u)}
.ends msbpair
