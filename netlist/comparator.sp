* StrongARM comparator with NAND SR latch
.subckt comparator inp inn clk outp outn rstb vdd vss

* INPUT PAIR
* L = 0.2 um: Vth 0.47 V at ss -40 C, not 0.53 V, for a 0.54 V common mode
* 4 um: gm/ID 33 to 19; 4.4 mV Vth sigma, inside the +-60 mV calibration
* input 4.5 fF in reset, 10 fF after the decision
XMIP dp inp tail vss sg13_lv_nmos w=4u l=0.2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMIN dn inn tail vss sg13_lv_nmos w=4u l=0.2u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* TAIL
* clk high evaluates
* hv 0.3/0.45 um in triode: 5 to 17 uA, moderate inversion at every corner
* 9 pA/um at ff, 85 C; an L = 1 um lv tail leaked 3 nA
XMT tail clk vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* INTEGRATION CAPACITORS
* vn^2 = 4kT gamma / (gm/ID Cint dV), largest at ff, 85 C
* 28 fF on the node: 0.28 mV at ff (gm/ID 19, dV 0.35 V) against 0.6 mV
XCIP dp vss cap_cmim w=3u l=3u
XCIN dn vss cap_cmim w=3u l=3u

* LATCH NMOS
* minimum L, highest Vth (0.37 V at ff): longer integration
* 11 mV Vth sigma over gm/ID dV of 6.5 to 12
XMLP xp xn dp vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMLN xn xp dn vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* LATCH PMOS
* half width, light xp and xn
XMKP xp xn vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMKN xn xp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* RESET SWITCHES
* minimum PMOS: 28 fF reset in a few ns of the 77 ns phase
XMRDP dp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMRDN dn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMRXP xp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMRXN xn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* BUFFERS
* Two inverters a side keep the loads on xp and xn equal whatever the latch holds
* (design note 9).
* minimum, under 1 fF of input
XBP1 xp bp vdd vss inv wn=0.15u wp=0.3u
XBN1 xn bn vdd vss inv wn=0.15u wp=0.3u
XBP2 bp sp vdd vss inv wn=0.15u wp=0.3u
XBN2 bn sn vdd vss inv wn=0.15u wp=0.3u

* SR LATCH
* outp = 1 for inp > inn at the strobe, held through reset
* 0.3 um gates for the 10 fF that follows
* rstb low forces outp = 1, so the latch has a state while vddl comes up (design note 24)
XSRP sp outn rstb outp vdd vss nand3 wn=0.45u wp=0.3u
XSRN sn outp outn vdd vss nand2 wn=0.3u wp=0.3u

.ends comparator
