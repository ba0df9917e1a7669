* msbdrv: the bottom-plate drivers of one MSB decision: the A half of one side and the B half of the
* other side, both moved by the same DAC bit go (architecture, section 1: "P above N" moves P's A half
* down and N's B half up). Each half has a four-way break-before-make switch (vref, r2, r1, 0) that
* steps through the reservoirs ("Low-power analog-to-digital conversion", section 6.3.6).
*   go  the controller's dac bit (1 = moved): bota goes vref -> r2 -> r1 -> 0, botb goes 0 -> r1 ->
*       r2 -> vref; go = 0 brings both back the same way;
*   q1 q2 q3  the shared timer's levels (stepgen): q1 rises at the step trigger, q2 and q3 one step
*       later each; all fall at the next rising clock edge; q2b is q2 inverted;
*   pd  1 in power-down (vdd domain): both bottoms to 0, the state latch loads the rest level.
* The A half's target is t = !go (1 = vref); the B half's is always !t. A latch s holds the level the A
* half has settled at; it is transparent while q3 or pd is high. While t differs from s (moving) and q1
* is high, bota goes to (t ? r1 : r2) until q2, then to (t ? r2 : r1) until q3, when s takes t and the
* half goes to its final level; botb takes the mirror reservoir at the same time, so the charge bota
* leaves in a reservoir is taken by botb in the same phase. Pairs that do not move stay put.
* The decode runs on vddl, the rail cut in power-down (design review R5). The gates that hold the vref
* and ground switches are on the uncut vdd, so with vddl collapsed the vref PMOS gates stay at vdd and
* the ground NMOS stay on for as long as power-down lasts.
* One decode for both halves: the pair shares go, the latch and the phase decode (half the devices of
* a decode per half; the converter's run time is set by its device count, design review R6).
* k scales the switches with the half's size: 4 for C8 (128 Cu, 1.7 pF), 2 for C7, 1 for C6.
.subckt msbdrv bota botb go q1 q2 q2b q3 pd r1 r2 vref vddl vdd vss k=4
xig go t vddl vss inv
xig2 t tb vddl vss inv
* latch enable en = q3 | pd
xen q3 pd enb vddl vss nor2
xen2 enb en vddl vss inv
* state latch s of the A half (transparent on en): input TG, weak keeper through the feedback TG
xl1 t n1 en enb vddl vss tgate wn=0.3u wp=0.3u
xl2 n1 sb vddl vss inv
xl3 sb s vddl vss inv
xl4 s n1 enb en vddl vss tgate wn=0.15u wp=0.15u
* moving m = t xor s: a TG mux on s (s ? tb : t)
xm1 tb m s sb vddl vss tgate wn=0.3u wp=0.3u
xm2 t m sb s vddl vss tgate wn=0.3u wp=0.3u
* a = m & q1 (the pair has started moving); ab its complement
xa1 m q1 ab vddl vss nand2
xa2 ab a vddl vss inv
* x2 = t xor q2: the A half takes r1 when x2 = 1, r2 when 0; the B half the other one
xx1 tb x2 q2 q2b vddl vss tgate wn=0.3u wp=0.3u
xx2 t x2 q2b q2 vddl vss tgate wn=0.3u wp=0.3u
xx3 x2 x2b vddl vss inv
xr1a a x2 e1b vddl vss nand2
xr1b e1b e1 vddl vss inv
xr2a a x2b e2b vddl vss nand2
xr2b e2b e2 vddl vss inv
xpd pd pdb vdd vss inv
* ---- A half: vref gate (active low, on vdd) = nand(ab, s); ground gate (on vdd) = pd | (!a & !s)
xava ab s evba vdd vss nand2 wn=0.6u wp=0.6u
xaoa a s aosba vddl vss nor2
xaob aosba aosa vddl vss inv
xa0 pdb aosa e0a vdd vss nand2 wn=0.6u wp=0.6u
* ---- B half: its level is !s: vref gate = nand(ab, sb); ground gate = pd | (!a & s)
xbvb ab sb evbb vdd vss nand2 wn=0.6u wp=0.6u
xboa a sb aosbb vddl vss nor2
xbob aosbb aosb vddl vss inv
xb0 pdb aosb e0b vdd vss nand2 wn=0.6u wp=0.6u
* ---- switches. Last step tau <= 2.5 ns at slow on a C8 half (1.7 pF): R <= 1.4 kohm.
* vref PMOS: |Vgs| = vref = 1.0 V, Vov about 0.5 V at ss -40 C: W = 1.5 um * k (6 um for C8)
XMVA bota evba vref vdd sg13_lv_pmos w={1.5u*k} l=0.13u as={1.5u*k*0.3u} ad={1.5u*k*0.3u} ps={2*(1.5u*k+0.3u)} pd={2*(1.5u*k+0.3u)}
XMVB botb evbb vref vdd sg13_lv_pmos w={1.5u*k} l=0.13u as={1.5u*k*0.3u} ad={1.5u*k*0.3u} ps={2*(1.5u*k+0.3u)} pd={2*(1.5u*k+0.3u)}
* ground NMOS: Vgs = vdd: W = 0.5 um * k
XM0A bota e0a vss vss sg13_lv_nmos w={0.5u*k} l=0.13u as={0.5u*k*0.3u} ad={0.5u*k*0.3u} ps={2*(0.5u*k+0.3u)} pd={2*(0.5u*k+0.3u)}
XM0B botb e0b vss vss sg13_lv_nmos w={0.5u*k} l=0.13u as={0.5u*k*0.3u} ad={0.5u*k*0.3u} ps={2*(0.5u*k+0.3u)} pd={2*(0.5u*k+0.3u)}
* r1 switches (vref/3): the NMOS carries them (Vgs >= 0.75 V); a PMOS beside it for r1's upper swing.
* A half on r1 during e1, B half on r1 during e2.
xs1a bota r1 e1 e1b vddl vss tgate wn={0.6u*k} wp={0.6u*k}
xs1b botb r1 e2 e2b vddl vss tgate wn={0.6u*k} wp={0.6u*k}
* r2 switches (2 vref/3): the PMOS carries them (|Vgs| about 0.67 V), the NMOS is weak at ss -40 C
xs2a bota r2 e2 e2b vddl vss tgate wn={0.6u*k} wp={1.2u*k}
xs2b botb r2 e1 e1b vddl vss tgate wn={0.6u*k} wp={1.2u*k}
.ends msbdrv
