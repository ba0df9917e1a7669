* nowsar_analog: the converter's analog part, every block on transistors.
* Top-plate sampling onto a differential capacitive DAC; 10 comparisons per conversion; the three MSBs
* in halves, stepped through the reservoirs; C3 the gain-trim group (architecture, section 1).
* The comparator is the FIRST instance, so seed N draws the comparator mismatch that its own bench
* (comp_offset) shows at seed N.
* dpK/dnK are the controller's dac_p[K]/dac_n[K]: dac_p[k] = 1 means "P was above N" at the decision
* that sets Ck; for k >= 6 it moves P's A half down and N's B half up, for k <= 5 P's Ck down.
* mpK/mnK (K = 8, 7, 6) are the controller's move flags mv_p[K]/mv_n[K]: the pair that dpK (dnK)
* moves steps through the reservoirs from the falling edge at which the bit changes to the next
* rising edge.
* Departures from the plan's port lists (each for a written reason, see doc/design-notes.md):
*   pdctl is a block of its own (the cut rail vddl, its hv header, and the power-down order read
*   off that rail); sampler has a clr port (top plates to 0 in power-down, R8); msbdrv, trimdrv and
*   stepgen have a vddl port (their logic rail, cut in power-down, R5); msbdrv drives the
*   pair of halves that one dac bit moves (P's A and N's B half, or N's A and P's B half), takes the
*   controller's move flag and the timer's phase lines; stepgen takes trk as the direction of a move;
*   the comparator runs on vddl and has a reset input (R9, R13).
.subckt nowsar_analog vdd vss vref inp inn clk pd trk cal cmp_en wake step
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ mp8 mp7 mp6 mn8 mn7 mn6 clk_d cmp
xcmp topp topn cmp_clk cmp cmpn dpdb vddl vss comparator
xsmp inp inn topp topn trk cal clr vdd vss sampler
xclk clk pd cmp_en clk_d cmp_clk vdd vss clkgen
xpdc wake wke wkl clr dpd dpdb vddl vdd vss pdctl
xres r1 r2 wke wkl vref vdd vss reservoir
xstp step trk ga1 ga1b ga2 ga2b nf vddl vss stepgen
* ---- P side: array and its LSB and trim drivers
xdacp topp b8ap b8bp b7ap b7bp b6ap b6bp b5p b4p b3p b2p b1p b0p vss cdac
xl5p b5p dp5 dpd vref vdd vss lsbdrv wp=1u wn=0.5u
xl4p b4p dp4 dpd vref vdd vss lsbdrv wp=0.6u wn=0.3u
xl2p b2p dp2 dpd vref vdd vss lsbdrv wp=0.3u wn=0.15u
xl1p b1p dp1 dpd vref vdd vss lsbdrv wp=0.3u wn=0.15u
xl0p b0p dp0 dpd vref vdd vss lsbdrv wp=0.3u wn=0.15u
xt3p b3p topp trk dp3 dpd vref vddl vdd vss trimdrv
* ---- MSB pair drivers: dac_p[k] moves P's A half and N's B half, dac_n[k] the other pair
xm b8ap b8bn b8an b8bp b7ap b7bn b7an b7bp b6ap b6bn b6an b6bp dp8 dn8 dp7 dn7 dp6 dn6 mp8 mn8 mp7 mn7 mp6 mn6
+ ga1 ga1b ga2 ga2b nf dpdb r1 r2 vref vddl vdd vss msbdrv
* ---- N side: array and its LSB and trim drivers
xdacn topn b8an b8bn b7an b7bn b6an b6bn b5n b4n b3n b2n b1n b0n vss cdac
xl5n b5n dn5 dpd vref vdd vss lsbdrv wp=1u wn=0.5u
xl4n b4n dn4 dpd vref vdd vss lsbdrv wp=0.6u wn=0.3u
xl2n b2n dn2 dpd vref vdd vss lsbdrv wp=0.3u wn=0.15u
xl1n b1n dn1 dpd vref vdd vss lsbdrv wp=0.3u wn=0.15u
xl0n b0n dn0 dpd vref vdd vss lsbdrv wp=0.3u wn=0.15u
xt3n b3n topn trk dn3 dpd vref vddl vdd vss trimdrv
* ---- reference decoupling: 20 pF of cap_cmim (4 x 5 pF) on vref, against the 50 ohm source: a
* C8 half's last step draws at most 0.6 pC, a 30 mV dip that recovers with tau = 1 ns
xdv1 vref vss cap_cmim w=58u l=58u
xdv2 vref vss cap_cmim w=58u l=58u
xdv3 vref vss cap_cmim w=58u l=58u
xdv4 vref vss cap_cmim w=58u l=58u
.ends nowsar_analog
