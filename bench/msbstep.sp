nowsar msbstep bench: break-before-make of the MSB pair drivers (design review R10)
* The converter's MSB stepping on its own, over two conversions: the six MSB pair drivers, the shared
* stepgen, the reservoir and pdctl, on both cdac sides with the sampler (the halves' real load), the
* LSB groups held at their sampling state by a bench source. The bench stands in for the controller:
* wake, trk, step, the dac bits and the move flags with the controller's timing (architecture,
* section 3), through 50 ohm with 1 ns edges. Decisions (b9, b8, b7): (1, 0, 1), then (0, 1, 0), so
* every pair moves once forward (f0, f1, f2) and once back (f9), in both directions.
* The current of each path (vref, 0, r1, r2) of each half is read at both of its devices, at the rail
* and at the half (from @...[ids] and [sdint]), and written to msbstep.txt; from it
* tools/msb_figures.py prints the charge through each path of each half per step window, and
*   shoot_fc: the charge that passed straight through a half from one rail to another (a path
*   carries what flows the same way at both its ends; at every instant the smaller of what the paths
*   carried in and what they carried out, integrated over the run), the largest over the twelve
*   halves; a driver that makes before it breaks (the first cut: r1 to r2 at each
*   step's second phase, vref to r2 at its third) passes tens of fC here; a break-before-make one
*   passes only leakage.
* The arrays extracted from their layout; the six pairs from their schematic (msbpair), because the
* path currents are read from named devices, which an extracted netlist renumbers (the drawn bank,
* msbdrv, is these six pairs with the same decode). Run at slow, where the gates are slowest.
.param tclk = {1/6.5e6}

vdd vdd 0 {vdd}
vwk wks 0 pwl(0 0 {0.5*tclk-0.5n} 0 {0.5*tclk+0.5n} {vdd})
rwk wks wake 50
vst sts 0 pwl(0 0 {2.5*tclk-0.5n} 0 {2.5*tclk+0.5n} {vdd} {3.0*tclk-0.5n} {vdd} {3.0*tclk+0.5n} 0 {3.5*tclk-0.5n} 0 {3.5*tclk+0.5n} {vdd} {4.0*tclk-0.5n} {vdd} {4.0*tclk+0.5n} 0 {4.5*tclk-0.5n} 0 {4.5*tclk+0.5n} {vdd} {5.0*tclk-0.5n} {vdd} {5.0*tclk+0.5n} 0 {11.5*tclk-0.5n} 0 {11.5*tclk+0.5n} {vdd} {12.0*tclk-0.5n} {vdd} {12.0*tclk+0.5n} 0 {15.5*tclk-0.5n} 0 {15.5*tclk+0.5n} {vdd} {16.0*tclk-0.5n} {vdd} {16.0*tclk+0.5n} 0 {16.5*tclk-0.5n} 0 {16.5*tclk+0.5n} {vdd} {17.0*tclk-0.5n} {vdd} {17.0*tclk+0.5n} 0 {17.5*tclk-0.5n} 0 {17.5*tclk+0.5n} {vdd} {18.0*tclk-0.5n} {vdd} {18.0*tclk+0.5n} 0 {24.5*tclk-0.5n} 0 {24.5*tclk+0.5n} {vdd} {25.0*tclk-0.5n} {vdd} {25.0*tclk+0.5n} 0)
rst sts step 50
vtk tks 0 pwl(0 0 {0.5*tclk-0.5n} 0 {0.5*tclk+0.5n} {vdd} {1.5*tclk-0.5n} {vdd} {1.5*tclk+0.5n} 0 {11.5*tclk-0.5n} 0 {11.5*tclk+0.5n} {vdd} {14.5*tclk-0.5n} {vdd} {14.5*tclk+0.5n} 0 {24.5*tclk-0.5n} 0 {24.5*tclk+0.5n} {vdd} {27.5*tclk-0.5n} {vdd} {27.5*tclk+0.5n} 0)
rtk tks trk 50
vdp8 dp8s 0 pwl(0 0 {2.5*tclk-0.5n} 0 {2.5*tclk+0.5n} {vdd} {11.5*tclk-0.5n} {vdd} {11.5*tclk+0.5n} 0)
rdp8 dp8s dp8 50
vmp8 mp8s 0 pwl(0 0 {2.5*tclk-0.5n} 0 {2.5*tclk+0.5n} {vdd} {3*tclk-0.5n} {vdd} {3*tclk+0.5n} 0 {11.5*tclk-0.5n} 0 {11.5*tclk+0.5n} {vdd} {12*tclk-0.5n} {vdd} {12*tclk+0.5n} 0)
rmp8 mp8s mp8 50
vdn8 dn8s 0 pwl(0 0 {15.5*tclk-0.5n} 0 {15.5*tclk+0.5n} {vdd} {24.5*tclk-0.5n} {vdd} {24.5*tclk+0.5n} 0)
rdn8 dn8s dn8 50
vmn8 mn8s 0 pwl(0 0 {15.5*tclk-0.5n} 0 {15.5*tclk+0.5n} {vdd} {16*tclk-0.5n} {vdd} {16*tclk+0.5n} 0 {24.5*tclk-0.5n} 0 {24.5*tclk+0.5n} {vdd} {25*tclk-0.5n} {vdd} {25*tclk+0.5n} 0)
rmn8 mn8s mn8 50
vdp7 dp7s 0 pwl(0 0 {16.5*tclk-0.5n} 0 {16.5*tclk+0.5n} {vdd} {24.5*tclk-0.5n} {vdd} {24.5*tclk+0.5n} 0)
rdp7 dp7s dp7 50
vmp7 mp7s 0 pwl(0 0 {16.5*tclk-0.5n} 0 {16.5*tclk+0.5n} {vdd} {17*tclk-0.5n} {vdd} {17*tclk+0.5n} 0 {24.5*tclk-0.5n} 0 {24.5*tclk+0.5n} {vdd} {25*tclk-0.5n} {vdd} {25*tclk+0.5n} 0)
rmp7 mp7s mp7 50
vdn7 dn7s 0 pwl(0 0 {3.5*tclk-0.5n} 0 {3.5*tclk+0.5n} {vdd} {11.5*tclk-0.5n} {vdd} {11.5*tclk+0.5n} 0)
rdn7 dn7s dn7 50
vmn7 mn7s 0 pwl(0 0 {3.5*tclk-0.5n} 0 {3.5*tclk+0.5n} {vdd} {4*tclk-0.5n} {vdd} {4*tclk+0.5n} 0 {11.5*tclk-0.5n} 0 {11.5*tclk+0.5n} {vdd} {12*tclk-0.5n} {vdd} {12*tclk+0.5n} 0)
rmn7 mn7s mn7 50
vdp6 dp6s 0 pwl(0 0 {4.5*tclk-0.5n} 0 {4.5*tclk+0.5n} {vdd} {11.5*tclk-0.5n} {vdd} {11.5*tclk+0.5n} 0)
rdp6 dp6s dp6 50
vmp6 mp6s 0 pwl(0 0 {4.5*tclk-0.5n} 0 {4.5*tclk+0.5n} {vdd} {5*tclk-0.5n} {vdd} {5*tclk+0.5n} 0 {11.5*tclk-0.5n} 0 {11.5*tclk+0.5n} {vdd} {12*tclk-0.5n} {vdd} {12*tclk+0.5n} 0)
rmp6 mp6s mp6 50
vdn6 dn6s 0 pwl(0 0 {17.5*tclk-0.5n} 0 {17.5*tclk+0.5n} {vdd} {24.5*tclk-0.5n} {vdd} {24.5*tclk+0.5n} 0)
rdn6 dn6s dn6 50
vmn6 mn6s 0 pwl(0 0 {17.5*tclk-0.5n} 0 {17.5*tclk+0.5n} {vdd} {18*tclk-0.5n} {vdd} {18*tclk+0.5n} 0 {24.5*tclk-0.5n} 0 {24.5*tclk+0.5n} {vdd} {25*tclk-0.5n} {vdd} {25*tclk+0.5n} 0)
rmn6 mn6s mn6 50
vinps inps 0 0.75
vinns inns 0 0.45
rinp inps inp 1k
rinn inns inn 1k
* reference through 50 ohm onto 10 pF of decoupling; the LSB groups on a source of their own
vrs vrs 0 {vref}
rrs vrs vref 50
xdv1 vref 0 cap_cmim w=58u l=58u
xdv2 vref 0 cap_cmim w=58u l=58u
vrl vrefl 0 {vref}

xsmp inp inn topp topn trk 0 clr vdd 0 sampler
xpdc wake wke wkl clr dpd dpdb vddl vdd 0 pdctl
xres r1 r2 wke wkl vref vdd 0 reservoir
xstp step trk ga1 ga1b ga2 ga2b nf vddl 0 stepgen
xdacp topp b8ap b8bp b7ap b7bp b6ap b6bp vrefl vrefl vrefl vrefl vrefl vrefl 0 cdac
xdacn topn b8an b8bn b7an b7bn b6an b6bn vrefl vrefl vrefl vrefl vrefl vrefl 0 cdac
xm8p b8ap b8bn dp8 mp8 ga1 ga1b ga2 ga2b nf dpdb r1 r2 vref vddl vdd 0 msbpair k=4
xm8n b8an b8bp dn8 mn8 ga1 ga1b ga2 ga2b nf dpdb r1 r2 vref vddl vdd 0 msbpair k=4
xm7p b7ap b7bn dp7 mp7 ga1 ga1b ga2 ga2b nf dpdb r1 r2 vref vddl vdd 0 msbpair k=2
xm7n b7an b7bp dn7 mn7 ga1 ga1b ga2 ga2b nf dpdb r1 r2 vref vddl vdd 0 msbpair k=2
xm6p b6ap b6bn dp6 mp6 ga1 ga1b ga2 ga2b nf dpdb r1 r2 vref vddl vdd 0 msbpair k=1
xm6n b6an b6bp dn6 mn6 ga1 ga1b ga2 ga2b nf dpdb r1 r2 vref vddl vdd 0 msbpair k=1

* the two devices of each path, at its rail (source = the rail) and at its half (drain = the bottom
* plate): PSP's ids is the channel current's magnitude and sdint the sign of its drain-source voltage,
* so the current into the drain terminal is ctype * sdint * ids (ctype +1 for NMOS, -1 for PMOS); at
* either end, the current flowing from the rail toward the half is its negative
.save v(step) v(trk) v(r1) v(r2)
+ @n.xm8p.xpa1.nsg13_lv_pmos[ids] @n.xm8p.xpa1.nsg13_lv_pmos[sdint] @n.xm8p.xpa2.nsg13_lv_pmos[ids] @n.xm8p.xpa2.nsg13_lv_pmos[sdint] @n.xm8p.xna1.nsg13_lv_nmos[ids] @n.xm8p.xna1.nsg13_lv_nmos[sdint] @n.xm8p.xna2.nsg13_lv_nmos[ids] @n.xm8p.xna2.nsg13_lv_nmos[sdint] @n.xm8p.xna4.nsg13_lv_nmos[ids] @n.xm8p.xna4.nsg13_lv_nmos[sdint] @n.xm8p.xna3.nsg13_lv_nmos[ids] @n.xm8p.xna3.nsg13_lv_nmos[sdint] @n.xm8p.xpa4.nsg13_lv_pmos[ids] @n.xm8p.xpa4.nsg13_lv_pmos[sdint] @n.xm8p.xpa3.nsg13_lv_pmos[ids] @n.xm8p.xpa3.nsg13_lv_pmos[sdint]
+ @n.xm8p.xpb1.nsg13_lv_pmos[ids] @n.xm8p.xpb1.nsg13_lv_pmos[sdint] @n.xm8p.xpb2.nsg13_lv_pmos[ids] @n.xm8p.xpb2.nsg13_lv_pmos[sdint] @n.xm8p.xnb1.nsg13_lv_nmos[ids] @n.xm8p.xnb1.nsg13_lv_nmos[sdint] @n.xm8p.xnb2.nsg13_lv_nmos[ids] @n.xm8p.xnb2.nsg13_lv_nmos[sdint] @n.xm8p.xnb4.nsg13_lv_nmos[ids] @n.xm8p.xnb4.nsg13_lv_nmos[sdint] @n.xm8p.xnb3.nsg13_lv_nmos[ids] @n.xm8p.xnb3.nsg13_lv_nmos[sdint] @n.xm8p.xpb4.nsg13_lv_pmos[ids] @n.xm8p.xpb4.nsg13_lv_pmos[sdint] @n.xm8p.xpb3.nsg13_lv_pmos[ids] @n.xm8p.xpb3.nsg13_lv_pmos[sdint]
+ @n.xm8n.xpa1.nsg13_lv_pmos[ids] @n.xm8n.xpa1.nsg13_lv_pmos[sdint] @n.xm8n.xpa2.nsg13_lv_pmos[ids] @n.xm8n.xpa2.nsg13_lv_pmos[sdint] @n.xm8n.xna1.nsg13_lv_nmos[ids] @n.xm8n.xna1.nsg13_lv_nmos[sdint] @n.xm8n.xna2.nsg13_lv_nmos[ids] @n.xm8n.xna2.nsg13_lv_nmos[sdint] @n.xm8n.xna4.nsg13_lv_nmos[ids] @n.xm8n.xna4.nsg13_lv_nmos[sdint] @n.xm8n.xna3.nsg13_lv_nmos[ids] @n.xm8n.xna3.nsg13_lv_nmos[sdint] @n.xm8n.xpa4.nsg13_lv_pmos[ids] @n.xm8n.xpa4.nsg13_lv_pmos[sdint] @n.xm8n.xpa3.nsg13_lv_pmos[ids] @n.xm8n.xpa3.nsg13_lv_pmos[sdint]
+ @n.xm8n.xpb1.nsg13_lv_pmos[ids] @n.xm8n.xpb1.nsg13_lv_pmos[sdint] @n.xm8n.xpb2.nsg13_lv_pmos[ids] @n.xm8n.xpb2.nsg13_lv_pmos[sdint] @n.xm8n.xnb1.nsg13_lv_nmos[ids] @n.xm8n.xnb1.nsg13_lv_nmos[sdint] @n.xm8n.xnb2.nsg13_lv_nmos[ids] @n.xm8n.xnb2.nsg13_lv_nmos[sdint] @n.xm8n.xnb4.nsg13_lv_nmos[ids] @n.xm8n.xnb4.nsg13_lv_nmos[sdint] @n.xm8n.xnb3.nsg13_lv_nmos[ids] @n.xm8n.xnb3.nsg13_lv_nmos[sdint] @n.xm8n.xpb4.nsg13_lv_pmos[ids] @n.xm8n.xpb4.nsg13_lv_pmos[sdint] @n.xm8n.xpb3.nsg13_lv_pmos[ids] @n.xm8n.xpb3.nsg13_lv_pmos[sdint]
+ @n.xm7p.xpa1.nsg13_lv_pmos[ids] @n.xm7p.xpa1.nsg13_lv_pmos[sdint] @n.xm7p.xpa2.nsg13_lv_pmos[ids] @n.xm7p.xpa2.nsg13_lv_pmos[sdint] @n.xm7p.xna1.nsg13_lv_nmos[ids] @n.xm7p.xna1.nsg13_lv_nmos[sdint] @n.xm7p.xna2.nsg13_lv_nmos[ids] @n.xm7p.xna2.nsg13_lv_nmos[sdint] @n.xm7p.xna4.nsg13_lv_nmos[ids] @n.xm7p.xna4.nsg13_lv_nmos[sdint] @n.xm7p.xna3.nsg13_lv_nmos[ids] @n.xm7p.xna3.nsg13_lv_nmos[sdint] @n.xm7p.xpa4.nsg13_lv_pmos[ids] @n.xm7p.xpa4.nsg13_lv_pmos[sdint] @n.xm7p.xpa3.nsg13_lv_pmos[ids] @n.xm7p.xpa3.nsg13_lv_pmos[sdint]
+ @n.xm7p.xpb1.nsg13_lv_pmos[ids] @n.xm7p.xpb1.nsg13_lv_pmos[sdint] @n.xm7p.xpb2.nsg13_lv_pmos[ids] @n.xm7p.xpb2.nsg13_lv_pmos[sdint] @n.xm7p.xnb1.nsg13_lv_nmos[ids] @n.xm7p.xnb1.nsg13_lv_nmos[sdint] @n.xm7p.xnb2.nsg13_lv_nmos[ids] @n.xm7p.xnb2.nsg13_lv_nmos[sdint] @n.xm7p.xnb4.nsg13_lv_nmos[ids] @n.xm7p.xnb4.nsg13_lv_nmos[sdint] @n.xm7p.xnb3.nsg13_lv_nmos[ids] @n.xm7p.xnb3.nsg13_lv_nmos[sdint] @n.xm7p.xpb4.nsg13_lv_pmos[ids] @n.xm7p.xpb4.nsg13_lv_pmos[sdint] @n.xm7p.xpb3.nsg13_lv_pmos[ids] @n.xm7p.xpb3.nsg13_lv_pmos[sdint]
+ @n.xm7n.xpa1.nsg13_lv_pmos[ids] @n.xm7n.xpa1.nsg13_lv_pmos[sdint] @n.xm7n.xpa2.nsg13_lv_pmos[ids] @n.xm7n.xpa2.nsg13_lv_pmos[sdint] @n.xm7n.xna1.nsg13_lv_nmos[ids] @n.xm7n.xna1.nsg13_lv_nmos[sdint] @n.xm7n.xna2.nsg13_lv_nmos[ids] @n.xm7n.xna2.nsg13_lv_nmos[sdint] @n.xm7n.xna4.nsg13_lv_nmos[ids] @n.xm7n.xna4.nsg13_lv_nmos[sdint] @n.xm7n.xna3.nsg13_lv_nmos[ids] @n.xm7n.xna3.nsg13_lv_nmos[sdint] @n.xm7n.xpa4.nsg13_lv_pmos[ids] @n.xm7n.xpa4.nsg13_lv_pmos[sdint] @n.xm7n.xpa3.nsg13_lv_pmos[ids] @n.xm7n.xpa3.nsg13_lv_pmos[sdint]
+ @n.xm7n.xpb1.nsg13_lv_pmos[ids] @n.xm7n.xpb1.nsg13_lv_pmos[sdint] @n.xm7n.xpb2.nsg13_lv_pmos[ids] @n.xm7n.xpb2.nsg13_lv_pmos[sdint] @n.xm7n.xnb1.nsg13_lv_nmos[ids] @n.xm7n.xnb1.nsg13_lv_nmos[sdint] @n.xm7n.xnb2.nsg13_lv_nmos[ids] @n.xm7n.xnb2.nsg13_lv_nmos[sdint] @n.xm7n.xnb4.nsg13_lv_nmos[ids] @n.xm7n.xnb4.nsg13_lv_nmos[sdint] @n.xm7n.xnb3.nsg13_lv_nmos[ids] @n.xm7n.xnb3.nsg13_lv_nmos[sdint] @n.xm7n.xpb4.nsg13_lv_pmos[ids] @n.xm7n.xpb4.nsg13_lv_pmos[sdint] @n.xm7n.xpb3.nsg13_lv_pmos[ids] @n.xm7n.xpb3.nsg13_lv_pmos[sdint]
+ @n.xm6p.xpa1.nsg13_lv_pmos[ids] @n.xm6p.xpa1.nsg13_lv_pmos[sdint] @n.xm6p.xpa2.nsg13_lv_pmos[ids] @n.xm6p.xpa2.nsg13_lv_pmos[sdint] @n.xm6p.xna1.nsg13_lv_nmos[ids] @n.xm6p.xna1.nsg13_lv_nmos[sdint] @n.xm6p.xna2.nsg13_lv_nmos[ids] @n.xm6p.xna2.nsg13_lv_nmos[sdint] @n.xm6p.xna4.nsg13_lv_nmos[ids] @n.xm6p.xna4.nsg13_lv_nmos[sdint] @n.xm6p.xna3.nsg13_lv_nmos[ids] @n.xm6p.xna3.nsg13_lv_nmos[sdint] @n.xm6p.xpa4.nsg13_lv_pmos[ids] @n.xm6p.xpa4.nsg13_lv_pmos[sdint] @n.xm6p.xpa3.nsg13_lv_pmos[ids] @n.xm6p.xpa3.nsg13_lv_pmos[sdint]
+ @n.xm6p.xpb1.nsg13_lv_pmos[ids] @n.xm6p.xpb1.nsg13_lv_pmos[sdint] @n.xm6p.xpb2.nsg13_lv_pmos[ids] @n.xm6p.xpb2.nsg13_lv_pmos[sdint] @n.xm6p.xnb1.nsg13_lv_nmos[ids] @n.xm6p.xnb1.nsg13_lv_nmos[sdint] @n.xm6p.xnb2.nsg13_lv_nmos[ids] @n.xm6p.xnb2.nsg13_lv_nmos[sdint] @n.xm6p.xnb4.nsg13_lv_nmos[ids] @n.xm6p.xnb4.nsg13_lv_nmos[sdint] @n.xm6p.xnb3.nsg13_lv_nmos[ids] @n.xm6p.xnb3.nsg13_lv_nmos[sdint] @n.xm6p.xpb4.nsg13_lv_pmos[ids] @n.xm6p.xpb4.nsg13_lv_pmos[sdint] @n.xm6p.xpb3.nsg13_lv_pmos[ids] @n.xm6p.xpb3.nsg13_lv_pmos[sdint]
+ @n.xm6n.xpa1.nsg13_lv_pmos[ids] @n.xm6n.xpa1.nsg13_lv_pmos[sdint] @n.xm6n.xpa2.nsg13_lv_pmos[ids] @n.xm6n.xpa2.nsg13_lv_pmos[sdint] @n.xm6n.xna1.nsg13_lv_nmos[ids] @n.xm6n.xna1.nsg13_lv_nmos[sdint] @n.xm6n.xna2.nsg13_lv_nmos[ids] @n.xm6n.xna2.nsg13_lv_nmos[sdint] @n.xm6n.xna4.nsg13_lv_nmos[ids] @n.xm6n.xna4.nsg13_lv_nmos[sdint] @n.xm6n.xna3.nsg13_lv_nmos[ids] @n.xm6n.xna3.nsg13_lv_nmos[sdint] @n.xm6n.xpa4.nsg13_lv_pmos[ids] @n.xm6n.xpa4.nsg13_lv_pmos[sdint] @n.xm6n.xpa3.nsg13_lv_pmos[ids] @n.xm6n.xpa3.nsg13_lv_pmos[sdint]
+ @n.xm6n.xpb1.nsg13_lv_pmos[ids] @n.xm6n.xpb1.nsg13_lv_pmos[sdint] @n.xm6n.xpb2.nsg13_lv_pmos[ids] @n.xm6n.xpb2.nsg13_lv_pmos[sdint] @n.xm6n.xnb1.nsg13_lv_nmos[ids] @n.xm6n.xnb1.nsg13_lv_nmos[sdint] @n.xm6n.xnb2.nsg13_lv_nmos[ids] @n.xm6n.xnb2.nsg13_lv_nmos[sdint] @n.xm6n.xnb4.nsg13_lv_nmos[ids] @n.xm6n.xnb4.nsg13_lv_nmos[sdint] @n.xm6n.xnb3.nsg13_lv_nmos[ids] @n.xm6n.xnb3.nsg13_lv_nmos[sdint] @n.xm6n.xpb4.nsg13_lv_pmos[ids] @n.xm6n.xpb4.nsg13_lv_pmos[sdint] @n.xm6n.xpb3.nsg13_lv_pmos[ids] @n.xm6n.xpb3.nsg13_lv_pmos[sdint]
* the step timer's delays: step bounded to 0.1 ns while either delay's node crosses the middle of
* the rail (bench/pace.inc, as in the converter decks); at ss_lv_hot the run stopped 28 ns after a
* step edge without it
.include $ROOT/bench/pace.inc
bpacet pacet 0 v = pace_band(v(xstp.xd1.n)/{vdd}) + pace_band(v(xstp.xd2.n)/{vdd})
xpacet pacet pace pp=2n
.tran 5n {28*tclk}
.control
set num_threads=1
run
* current flowing from each rail toward each half along its path (vref, 0, r1, r2), at the rail's
* end (r) and at the half's end (h); tools/msb_figures.py reads them from msbstep.txt
let i_8pa_vr = @n.xm8p.xpa1.nsg13_lv_pmos[sdint]*@n.xm8p.xpa1.nsg13_lv_pmos[ids]
let i_8pa_vh = @n.xm8p.xpa2.nsg13_lv_pmos[sdint]*@n.xm8p.xpa2.nsg13_lv_pmos[ids]
let i_8pa_0r = -@n.xm8p.xna1.nsg13_lv_nmos[sdint]*@n.xm8p.xna1.nsg13_lv_nmos[ids]
let i_8pa_0h = -@n.xm8p.xna2.nsg13_lv_nmos[sdint]*@n.xm8p.xna2.nsg13_lv_nmos[ids]
let i_8pa_1r = -@n.xm8p.xna4.nsg13_lv_nmos[sdint]*@n.xm8p.xna4.nsg13_lv_nmos[ids]
let i_8pa_1h = -@n.xm8p.xna3.nsg13_lv_nmos[sdint]*@n.xm8p.xna3.nsg13_lv_nmos[ids]
let i_8pa_2r = @n.xm8p.xpa4.nsg13_lv_pmos[sdint]*@n.xm8p.xpa4.nsg13_lv_pmos[ids]
let i_8pa_2h = @n.xm8p.xpa3.nsg13_lv_pmos[sdint]*@n.xm8p.xpa3.nsg13_lv_pmos[ids]
let i_8pb_vr = @n.xm8p.xpb1.nsg13_lv_pmos[sdint]*@n.xm8p.xpb1.nsg13_lv_pmos[ids]
let i_8pb_vh = @n.xm8p.xpb2.nsg13_lv_pmos[sdint]*@n.xm8p.xpb2.nsg13_lv_pmos[ids]
let i_8pb_0r = -@n.xm8p.xnb1.nsg13_lv_nmos[sdint]*@n.xm8p.xnb1.nsg13_lv_nmos[ids]
let i_8pb_0h = -@n.xm8p.xnb2.nsg13_lv_nmos[sdint]*@n.xm8p.xnb2.nsg13_lv_nmos[ids]
let i_8pb_1r = -@n.xm8p.xnb4.nsg13_lv_nmos[sdint]*@n.xm8p.xnb4.nsg13_lv_nmos[ids]
let i_8pb_1h = -@n.xm8p.xnb3.nsg13_lv_nmos[sdint]*@n.xm8p.xnb3.nsg13_lv_nmos[ids]
let i_8pb_2r = @n.xm8p.xpb4.nsg13_lv_pmos[sdint]*@n.xm8p.xpb4.nsg13_lv_pmos[ids]
let i_8pb_2h = @n.xm8p.xpb3.nsg13_lv_pmos[sdint]*@n.xm8p.xpb3.nsg13_lv_pmos[ids]
let i_8na_vr = @n.xm8n.xpa1.nsg13_lv_pmos[sdint]*@n.xm8n.xpa1.nsg13_lv_pmos[ids]
let i_8na_vh = @n.xm8n.xpa2.nsg13_lv_pmos[sdint]*@n.xm8n.xpa2.nsg13_lv_pmos[ids]
let i_8na_0r = -@n.xm8n.xna1.nsg13_lv_nmos[sdint]*@n.xm8n.xna1.nsg13_lv_nmos[ids]
let i_8na_0h = -@n.xm8n.xna2.nsg13_lv_nmos[sdint]*@n.xm8n.xna2.nsg13_lv_nmos[ids]
let i_8na_1r = -@n.xm8n.xna4.nsg13_lv_nmos[sdint]*@n.xm8n.xna4.nsg13_lv_nmos[ids]
let i_8na_1h = -@n.xm8n.xna3.nsg13_lv_nmos[sdint]*@n.xm8n.xna3.nsg13_lv_nmos[ids]
let i_8na_2r = @n.xm8n.xpa4.nsg13_lv_pmos[sdint]*@n.xm8n.xpa4.nsg13_lv_pmos[ids]
let i_8na_2h = @n.xm8n.xpa3.nsg13_lv_pmos[sdint]*@n.xm8n.xpa3.nsg13_lv_pmos[ids]
let i_8nb_vr = @n.xm8n.xpb1.nsg13_lv_pmos[sdint]*@n.xm8n.xpb1.nsg13_lv_pmos[ids]
let i_8nb_vh = @n.xm8n.xpb2.nsg13_lv_pmos[sdint]*@n.xm8n.xpb2.nsg13_lv_pmos[ids]
let i_8nb_0r = -@n.xm8n.xnb1.nsg13_lv_nmos[sdint]*@n.xm8n.xnb1.nsg13_lv_nmos[ids]
let i_8nb_0h = -@n.xm8n.xnb2.nsg13_lv_nmos[sdint]*@n.xm8n.xnb2.nsg13_lv_nmos[ids]
let i_8nb_1r = -@n.xm8n.xnb4.nsg13_lv_nmos[sdint]*@n.xm8n.xnb4.nsg13_lv_nmos[ids]
let i_8nb_1h = -@n.xm8n.xnb3.nsg13_lv_nmos[sdint]*@n.xm8n.xnb3.nsg13_lv_nmos[ids]
let i_8nb_2r = @n.xm8n.xpb4.nsg13_lv_pmos[sdint]*@n.xm8n.xpb4.nsg13_lv_pmos[ids]
let i_8nb_2h = @n.xm8n.xpb3.nsg13_lv_pmos[sdint]*@n.xm8n.xpb3.nsg13_lv_pmos[ids]
let i_7pa_vr = @n.xm7p.xpa1.nsg13_lv_pmos[sdint]*@n.xm7p.xpa1.nsg13_lv_pmos[ids]
let i_7pa_vh = @n.xm7p.xpa2.nsg13_lv_pmos[sdint]*@n.xm7p.xpa2.nsg13_lv_pmos[ids]
let i_7pa_0r = -@n.xm7p.xna1.nsg13_lv_nmos[sdint]*@n.xm7p.xna1.nsg13_lv_nmos[ids]
let i_7pa_0h = -@n.xm7p.xna2.nsg13_lv_nmos[sdint]*@n.xm7p.xna2.nsg13_lv_nmos[ids]
let i_7pa_1r = -@n.xm7p.xna4.nsg13_lv_nmos[sdint]*@n.xm7p.xna4.nsg13_lv_nmos[ids]
let i_7pa_1h = -@n.xm7p.xna3.nsg13_lv_nmos[sdint]*@n.xm7p.xna3.nsg13_lv_nmos[ids]
let i_7pa_2r = @n.xm7p.xpa4.nsg13_lv_pmos[sdint]*@n.xm7p.xpa4.nsg13_lv_pmos[ids]
let i_7pa_2h = @n.xm7p.xpa3.nsg13_lv_pmos[sdint]*@n.xm7p.xpa3.nsg13_lv_pmos[ids]
let i_7pb_vr = @n.xm7p.xpb1.nsg13_lv_pmos[sdint]*@n.xm7p.xpb1.nsg13_lv_pmos[ids]
let i_7pb_vh = @n.xm7p.xpb2.nsg13_lv_pmos[sdint]*@n.xm7p.xpb2.nsg13_lv_pmos[ids]
let i_7pb_0r = -@n.xm7p.xnb1.nsg13_lv_nmos[sdint]*@n.xm7p.xnb1.nsg13_lv_nmos[ids]
let i_7pb_0h = -@n.xm7p.xnb2.nsg13_lv_nmos[sdint]*@n.xm7p.xnb2.nsg13_lv_nmos[ids]
let i_7pb_1r = -@n.xm7p.xnb4.nsg13_lv_nmos[sdint]*@n.xm7p.xnb4.nsg13_lv_nmos[ids]
let i_7pb_1h = -@n.xm7p.xnb3.nsg13_lv_nmos[sdint]*@n.xm7p.xnb3.nsg13_lv_nmos[ids]
let i_7pb_2r = @n.xm7p.xpb4.nsg13_lv_pmos[sdint]*@n.xm7p.xpb4.nsg13_lv_pmos[ids]
let i_7pb_2h = @n.xm7p.xpb3.nsg13_lv_pmos[sdint]*@n.xm7p.xpb3.nsg13_lv_pmos[ids]
let i_7na_vr = @n.xm7n.xpa1.nsg13_lv_pmos[sdint]*@n.xm7n.xpa1.nsg13_lv_pmos[ids]
let i_7na_vh = @n.xm7n.xpa2.nsg13_lv_pmos[sdint]*@n.xm7n.xpa2.nsg13_lv_pmos[ids]
let i_7na_0r = -@n.xm7n.xna1.nsg13_lv_nmos[sdint]*@n.xm7n.xna1.nsg13_lv_nmos[ids]
let i_7na_0h = -@n.xm7n.xna2.nsg13_lv_nmos[sdint]*@n.xm7n.xna2.nsg13_lv_nmos[ids]
let i_7na_1r = -@n.xm7n.xna4.nsg13_lv_nmos[sdint]*@n.xm7n.xna4.nsg13_lv_nmos[ids]
let i_7na_1h = -@n.xm7n.xna3.nsg13_lv_nmos[sdint]*@n.xm7n.xna3.nsg13_lv_nmos[ids]
let i_7na_2r = @n.xm7n.xpa4.nsg13_lv_pmos[sdint]*@n.xm7n.xpa4.nsg13_lv_pmos[ids]
let i_7na_2h = @n.xm7n.xpa3.nsg13_lv_pmos[sdint]*@n.xm7n.xpa3.nsg13_lv_pmos[ids]
let i_7nb_vr = @n.xm7n.xpb1.nsg13_lv_pmos[sdint]*@n.xm7n.xpb1.nsg13_lv_pmos[ids]
let i_7nb_vh = @n.xm7n.xpb2.nsg13_lv_pmos[sdint]*@n.xm7n.xpb2.nsg13_lv_pmos[ids]
let i_7nb_0r = -@n.xm7n.xnb1.nsg13_lv_nmos[sdint]*@n.xm7n.xnb1.nsg13_lv_nmos[ids]
let i_7nb_0h = -@n.xm7n.xnb2.nsg13_lv_nmos[sdint]*@n.xm7n.xnb2.nsg13_lv_nmos[ids]
let i_7nb_1r = -@n.xm7n.xnb4.nsg13_lv_nmos[sdint]*@n.xm7n.xnb4.nsg13_lv_nmos[ids]
let i_7nb_1h = -@n.xm7n.xnb3.nsg13_lv_nmos[sdint]*@n.xm7n.xnb3.nsg13_lv_nmos[ids]
let i_7nb_2r = @n.xm7n.xpb4.nsg13_lv_pmos[sdint]*@n.xm7n.xpb4.nsg13_lv_pmos[ids]
let i_7nb_2h = @n.xm7n.xpb3.nsg13_lv_pmos[sdint]*@n.xm7n.xpb3.nsg13_lv_pmos[ids]
let i_6pa_vr = @n.xm6p.xpa1.nsg13_lv_pmos[sdint]*@n.xm6p.xpa1.nsg13_lv_pmos[ids]
let i_6pa_vh = @n.xm6p.xpa2.nsg13_lv_pmos[sdint]*@n.xm6p.xpa2.nsg13_lv_pmos[ids]
let i_6pa_0r = -@n.xm6p.xna1.nsg13_lv_nmos[sdint]*@n.xm6p.xna1.nsg13_lv_nmos[ids]
let i_6pa_0h = -@n.xm6p.xna2.nsg13_lv_nmos[sdint]*@n.xm6p.xna2.nsg13_lv_nmos[ids]
let i_6pa_1r = -@n.xm6p.xna4.nsg13_lv_nmos[sdint]*@n.xm6p.xna4.nsg13_lv_nmos[ids]
let i_6pa_1h = -@n.xm6p.xna3.nsg13_lv_nmos[sdint]*@n.xm6p.xna3.nsg13_lv_nmos[ids]
let i_6pa_2r = @n.xm6p.xpa4.nsg13_lv_pmos[sdint]*@n.xm6p.xpa4.nsg13_lv_pmos[ids]
let i_6pa_2h = @n.xm6p.xpa3.nsg13_lv_pmos[sdint]*@n.xm6p.xpa3.nsg13_lv_pmos[ids]
let i_6pb_vr = @n.xm6p.xpb1.nsg13_lv_pmos[sdint]*@n.xm6p.xpb1.nsg13_lv_pmos[ids]
let i_6pb_vh = @n.xm6p.xpb2.nsg13_lv_pmos[sdint]*@n.xm6p.xpb2.nsg13_lv_pmos[ids]
let i_6pb_0r = -@n.xm6p.xnb1.nsg13_lv_nmos[sdint]*@n.xm6p.xnb1.nsg13_lv_nmos[ids]
let i_6pb_0h = -@n.xm6p.xnb2.nsg13_lv_nmos[sdint]*@n.xm6p.xnb2.nsg13_lv_nmos[ids]
let i_6pb_1r = -@n.xm6p.xnb4.nsg13_lv_nmos[sdint]*@n.xm6p.xnb4.nsg13_lv_nmos[ids]
let i_6pb_1h = -@n.xm6p.xnb3.nsg13_lv_nmos[sdint]*@n.xm6p.xnb3.nsg13_lv_nmos[ids]
let i_6pb_2r = @n.xm6p.xpb4.nsg13_lv_pmos[sdint]*@n.xm6p.xpb4.nsg13_lv_pmos[ids]
let i_6pb_2h = @n.xm6p.xpb3.nsg13_lv_pmos[sdint]*@n.xm6p.xpb3.nsg13_lv_pmos[ids]
let i_6na_vr = @n.xm6n.xpa1.nsg13_lv_pmos[sdint]*@n.xm6n.xpa1.nsg13_lv_pmos[ids]
let i_6na_vh = @n.xm6n.xpa2.nsg13_lv_pmos[sdint]*@n.xm6n.xpa2.nsg13_lv_pmos[ids]
let i_6na_0r = -@n.xm6n.xna1.nsg13_lv_nmos[sdint]*@n.xm6n.xna1.nsg13_lv_nmos[ids]
let i_6na_0h = -@n.xm6n.xna2.nsg13_lv_nmos[sdint]*@n.xm6n.xna2.nsg13_lv_nmos[ids]
let i_6na_1r = -@n.xm6n.xna4.nsg13_lv_nmos[sdint]*@n.xm6n.xna4.nsg13_lv_nmos[ids]
let i_6na_1h = -@n.xm6n.xna3.nsg13_lv_nmos[sdint]*@n.xm6n.xna3.nsg13_lv_nmos[ids]
let i_6na_2r = @n.xm6n.xpa4.nsg13_lv_pmos[sdint]*@n.xm6n.xpa4.nsg13_lv_pmos[ids]
let i_6na_2h = @n.xm6n.xpa3.nsg13_lv_pmos[sdint]*@n.xm6n.xpa3.nsg13_lv_pmos[ids]
let i_6nb_vr = @n.xm6n.xpb1.nsg13_lv_pmos[sdint]*@n.xm6n.xpb1.nsg13_lv_pmos[ids]
let i_6nb_vh = @n.xm6n.xpb2.nsg13_lv_pmos[sdint]*@n.xm6n.xpb2.nsg13_lv_pmos[ids]
let i_6nb_0r = -@n.xm6n.xnb1.nsg13_lv_nmos[sdint]*@n.xm6n.xnb1.nsg13_lv_nmos[ids]
let i_6nb_0h = -@n.xm6n.xnb2.nsg13_lv_nmos[sdint]*@n.xm6n.xnb2.nsg13_lv_nmos[ids]
let i_6nb_1r = -@n.xm6n.xnb4.nsg13_lv_nmos[sdint]*@n.xm6n.xnb4.nsg13_lv_nmos[ids]
let i_6nb_1h = -@n.xm6n.xnb3.nsg13_lv_nmos[sdint]*@n.xm6n.xnb3.nsg13_lv_nmos[ids]
let i_6nb_2r = @n.xm6n.xpb4.nsg13_lv_pmos[sdint]*@n.xm6n.xpb4.nsg13_lv_pmos[ids]
let i_6nb_2h = @n.xm6n.xpb3.nsg13_lv_pmos[sdint]*@n.xm6n.xpb3.nsg13_lv_pmos[ids]
set wr_singlescale
set wr_vecnames
wrdata msbstep.txt step r1 r2 i_8pa_vr i_8pa_vh i_8pa_0r i_8pa_0h i_8pa_1r i_8pa_1h i_8pa_2r i_8pa_2h i_8pb_vr i_8pb_vh i_8pb_0r i_8pb_0h i_8pb_1r i_8pb_1h i_8pb_2r i_8pb_2h i_8na_vr i_8na_vh i_8na_0r i_8na_0h i_8na_1r i_8na_1h i_8na_2r i_8na_2h i_8nb_vr i_8nb_vh i_8nb_0r i_8nb_0h i_8nb_1r i_8nb_1h i_8nb_2r i_8nb_2h i_7pa_vr i_7pa_vh i_7pa_0r i_7pa_0h i_7pa_1r i_7pa_1h i_7pa_2r i_7pa_2h i_7pb_vr i_7pb_vh i_7pb_0r i_7pb_0h i_7pb_1r i_7pb_1h i_7pb_2r i_7pb_2h i_7na_vr i_7na_vh i_7na_0r i_7na_0h i_7na_1r i_7na_1h i_7na_2r i_7na_2h i_7nb_vr i_7nb_vh i_7nb_0r i_7nb_0h i_7nb_1r i_7nb_1h i_7nb_2r i_7nb_2h i_6pa_vr i_6pa_vh i_6pa_0r i_6pa_0h i_6pa_1r i_6pa_1h i_6pa_2r i_6pa_2h i_6pb_vr i_6pb_vh i_6pb_0r i_6pb_0h i_6pb_1r i_6pb_1h i_6pb_2r i_6pb_2h i_6na_vr i_6na_vh i_6na_0r i_6na_0h i_6na_1r i_6na_1h i_6na_2r i_6na_2h i_6nb_vr i_6nb_vh i_6nb_0r i_6nb_0h i_6nb_1r i_6nb_1h i_6nb_2r i_6nb_2h
echo "msbstep: arrays extracted, pair drivers schematic (msbpair); figures from tools/msb_figures.py"
quit
.endc
.end
