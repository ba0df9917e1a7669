* Analog part of the converter, every block on transistors
.subckt nowsar_analog vdd vss vref inp inn clk pd trk cal cmp_en wake step
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ mp8 mp7 mp6 mn8 mn7 mn6 clk_d cmp
* dpK, dnK are dac_p[K], dac_n[K]: dac_p[K] = 1 when P was above N at CK's decision
* mpK, mnK are the move flags mv_p[K], mv_n[K] of the pairs that dpK, dnK move

* SHARED BLOCKS
* Keep the comparator the first instance, so that seed N draws the mismatch
* that its own bench (comp_offset) shows at seed N.
xcmp topp topn cmp_clk cmp cmpn dpdb vddl vss comparator
xsmp inp inn topp topn trk cal clr vdd vss sampler
xclk clk pd cmp_en clk_d cmp_clk vdd vss clkgen
xpdc wake wke wkl clr dpd dpdb vddl vdd vss pdctl
xres r1 r2 wke wkl vref vdd vss reservoir
xstp step trk ga1 ga2 nf vddl vss stepgen

* P SIDE
* dpK moves P's CK down for K <= 5
xdacp topp b8ap b8bp b7ap b7bp b6ap b6bp b5p b4p b3p b2p b1p b0p vss cdac
xl5p b5p dp5 dpd vref vdd vss lsbdrv wp=1u wn=0.5u
xl4p b4p dp4 dpd vref vdd vss lsbdrv wp=0.6u wn=0.3u
xl2p b2p dp2 dpd vref vdd vss lsbdrv wp=0.3u wn=0.15u
xl1p b1p dp1 dpd vref vdd vss lsbdrv wp=0.3u wn=0.15u
xl0p b0p dp0 dpd vref vdd vss lsbdrv wp=0.3u wn=0.15u
xt3p b3p topp trk dp3 dpd vref vddl vdd vss trimdrv

* MSB PAIR DRIVERS
* dac_p[K] moves P's A half down and N's B half up, dac_n[K] the other pair
xm b8ap b8bn b8an b8bp b7ap b7bn b7an b7bp b6ap b6bn b6an b6bp dp8 dn8 dp7 dn7 dp6 dn6 mp8 mn8 mp7 mn7 mp6 mn6
+ ga1 ga2 nf dpdb r1 r2 vref vddl vdd vss msbdrv

* N SIDE
xdacn topn b8an b8bn b7an b7bn b6an b6bn b5n b4n b3n b2n b1n b0n vss cdac
xl5n b5n dn5 dpd vref vdd vss lsbdrv wp=1u wn=0.5u
xl4n b4n dn4 dpd vref vdd vss lsbdrv wp=0.6u wn=0.3u
xl2n b2n dn2 dpd vref vdd vss lsbdrv wp=0.3u wn=0.15u
xl1n b1n dn1 dpd vref vdd vss lsbdrv wp=0.3u wn=0.15u
xl0n b0n dn0 dpd vref vdd vss lsbdrv wp=0.3u wn=0.15u
xt3n b3n topn trk dn3 dpd vref vddl vdd vss trimdrv

* REFERENCE DECOUPLING
* 20 pF: a 0.6 pC last step dips 30 mV, tau 1 ns on 50 ohm
xdv1 vref vss cap_cmim w=58u l=58u
xdv2 vref vss cap_cmim w=58u l=58u
xdv3 vref vss cap_cmim w=58u l=58u
xdv4 vref vss cap_cmim w=58u l=58u
.ends nowsar_analog
