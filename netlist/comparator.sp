* comparator: StrongARM latch, buffered into a NAND SR latch that holds the decision through reset.
*
* clk high = evaluate (the rising edge strobes), clk low = reset. outp = 1 when inp > inn at the
* strobe, outn its complement; both hold until the next decision. rstb = 0 holds outp = 1, outn = 0.
* In the converter it runs on the cut rail vddl: in power-down every node of it is at 0, so its input
* pair has no supply across it when the top plates are pushed below vss (design review R9) and it
* draws no leakage; the drivers' power-down (pdctl) releases rstb once vddl is up.
* No static current: in reset the tail is off, and after a decision every path from vdd to vss has a
* device off.
*
* Operation: in reset four PMOS switches hold dp, dn, xp, xn at vdd. On the rising edge the tail
* turns on and the input pair discharges dp and dn, each integrating its drain current on its own
* capacitance Cint (a cap_cmim plus junctions). When dp and dn have fallen by about the latch NMOS
* threshold, the cross-coupled pair conducts and xp, xn regenerate: xp falls when inp > inn. Two
* inverters a side give xp and xn equal loads whatever the SR latch holds (a NAND's input capacitance
* depends on its other input, and fed directly the latch repeated its last decision; see the design
* notes), and feed the active-low set inputs of the NAND SR latch; in reset both are high: it holds.
*
* Sizing, from the project's gm/ID tables (gmid/gmid.py, |Vds| = vdd/2, Vsb = 0):
*  - Noise of the integration phase, vn^2 = 4kT*gamma / ((gm/ID) * Cint * dV), dV the fall of dp and
*    dn before the latch takes over (about the latch NMOS threshold). It is largest at ff, 85 C,
*    1.32 V, where gm/ID and the threshold are lowest and cap_cmim is 10% low; Cint is sized there
*    (design review R3).
*  - Inputs at 0.54 to 0.62 V: at ss, -40 C the lv NMOS threshold is 0.53 V at L = 0.13 um against
*    0.47 V at L = 0.2 um, so the input pair takes L = 0.2 um for headroom at the lowest common mode.
*  - Energy is C*vdd^2 of the nodes that swing (dp, dn, one of xp and xn, the buffers and the latch),
*    whatever the current; the tail sets only the speed and the input pair's gm/ID.
* Junctions: diffusion 0.30 um beside the gate, as = ad = w*0.30u, ps = pd = 2*(w + 0.30u).
*
* Measured (bench/comp_noise.sp, bench/comp_offset.sp; schematic): noise 0.16 to 0.28 mV rms (.noise
* estimate, ss to ff); offset sigma about 5 mV; decision 2.6 ns (ff) to 13 ns (ss, -40 C, 0.54 V
* common mode) at 1 mV from the flip point; 91 fJ a decision from vdd at tt, plus 3.9 fJ for the
* clock input (2.7 fF); input capacitance 4.5 fF in reset, 4.8 fF while integrating, 10 fF after
* the decision (tt); 8.4 nA from vdd with the clock held low at ff, 85 C, 1.32 V.
.subckt comparator inp inn clk outp outn rstb vdd vss

* Input pair, W = 4 um, L = 0.2 um. At the integration operating point each device carries 2.6 uA
* (ss), 5.3 uA (tt), 8.3 uA (ff), 0.6 to 2.1 uA/um: moderate inversion, gm/ID = 33, 23 and 19.
* Area 0.8 um^2 gives 4.4 mV sigma of Vth a device (kit: 3.9 mV*um), 6 mV for the pair, well inside
* the calibration's +-60 mV. Cgg about 1.6 fF/um from the tables; 4.5 fF measured at the gate.
XMIP dp inp tail vss sg13_lv_nmos w=4u l=0.2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMIN dn inn tail vss sg13_lv_nmos w=4u l=0.2u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* Tail switch, sg13_hv_nmos W = 0.3 um at its minimum L = 0.45 um: a weak switch (27 uA/um at ss
* and 69 uA/um at ff in saturation, from the tables), in triode under the pair's source, that holds
* the pair to 5 to 17 uA in all and so in moderate inversion at every corner. Its thick oxide leaks
* 9 pA/um at ff, 85 C; an L = 1 um lv tail leaked 3 nA there (threshold 0.17 V at ff).
XMT tail clk vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* Integration capacitance, one 3 um x 3 um cap_cmim a side: 14 fF (12.6 fF at the bcs corner); with
* the junctions and the latch NMOS on the node it integrates as 28 fF (ID*T/dV in comp_noise). With
* gm/ID 19, gamma 0.75 and dV 0.35 V at ff the formula above gives 0.28 mV, against the 0.6 mV
* target: the rest is left for the latch's own noise, which the estimate leaves out. Each fF costs
* 2*vdd^2 = 2.9 fJ a decision at tt.
XCIP dp vss cap_cmim w=3u l=3u
XCIN dn vss cap_cmim w=3u l=3u

* Latch NMOS, W = 1 um, L = 0.13 um: the minimum length has the highest threshold (0.46 V at tt,
* 0.37 V at ff), so dp and dn fall further, integrating longer, before regeneration. Their 11 mV sigma
* of Vth is divided at the input by the integration gain, gm/ID * dV = 6.5 (ff) to 12 (ss).
XMLP xp xn dp vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMLN xn xp dn vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* Latch PMOS, W = 0.5 um, L = 0.13 um: restore the losing side to vdd; half the NMOS width keeps xp
* and xn light.
XMKP xp xn vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMKN xn xp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* Reset switches, minimum PMOS (W = 0.3 um, some tens of kohm): 28 fF back to vdd in a few ns,
* against the 77 ns of the reset phase. Resetting dp and dn as well as xp and xn leaves no charge from
* the last decision.
XMRDP dp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMRDN dn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMRXP xp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMRXN xn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* Buffers: the project's inverter at the minimum widths (0.15/0.3 um, under 1 fF of input), the same
* load on xp and xn whatever the latch holds; the second stage makes the set inputs active low.
* Small widths also keep the leakage down (each off device sits across the full supply).
XBP1 xp bp vdd vss inv wn=0.15u wp=0.3u
XBN1 xn bn vdd vss inv wn=0.15u wp=0.3u
XBP2 bp sp vdd vss inv wn=0.15u wp=0.3u
XBN2 bn sn vdd vss inv wn=0.15u wp=0.3u

* NAND SR latch (the project's gates at 0.3 um): sp low sets outp = 1, sn low sets outn = 1; both
* high in reset hold the decision, and drive the 10 fF that follows. rstb low sets outp = 1 whatever
* the latch held: the latch has a defined state while its supply comes up after power-down, where
* the comparator's nodes all start at 0 and a symmetric latch would sit at its metastable point
* (design review R13). The third input only loads the latch side of the buffers.
XSRP sp outn rstb outp vdd vss nand3 wn=0.45u wp=0.3u
XSRN sn outp outn vdd vss nand2 wn=0.3u wp=0.3u

.ends comparator
