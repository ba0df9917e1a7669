nowsar msbstep bench: break-before-make of the MSB pair drivers
.param tclk = {1/6.5e6}

* CONTROLLER STAND-IN
* decisions (b9, b8, b7) of (1, 0, 1), then (0, 1, 0), so every pair moves forward and back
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

* INPUTS
vinps inps 0 0.75
vinns inns 0 0.45
rinp inps inp 1k
rinn inns inn 1k

* REFERENCE
* 10 pF of decoupling, and the LSB groups on a source of their own
vrs vrs 0 {vref}
rrs vrs vref 50
xdv1 vref 0 cap_cmim w=58u l=58u
xdv2 vref 0 cap_cmim w=58u l=58u
vrl vrefl 0 {vref}

* SAMPLER, TIMER, RESERVOIRS, ARRAYS
xsmp inp inn topp topn trk 0 clr vdd 0 sampler
xpdc wake wke wkl clr dpd dpdb vddl vdd 0 pdctl
xres r1 r2 wke wkl vref vdd 0 reservoir
xstp step trk ga1 ga2 nf vddl 0 stepgen
xdacp topp b8ap b8bp b7ap b7bp b6ap b6bp vrefl vrefl vrefl vrefl vrefl vrefl 0 cdac
xdacn topn b8an b8bn b7an b7bn b6an b6bn vrefl vrefl vrefl vrefl vrefl vrefl 0 cdac

* PAIR DRIVERS
* Use the schematic msbpair, because an extracted netlist renumbers the devices read below
* (design note 30).
xm8p b8ap b8bn dp8 mp8 ga1 ga2 nf dpdb r1 r2 vref vddl vdd 0 msbpair k=4
xm8n b8an b8bp dn8 mn8 ga1 ga2 nf dpdb r1 r2 vref vddl vdd 0 msbpair k=4
xm7p b7ap b7bn dp7 mp7 ga1 ga2 nf dpdb r1 r2 vref vddl vdd 0 msbpair k=2
xm7n b7an b7bp dn7 mn7 ga1 ga2 nf dpdb r1 r2 vref vddl vdd 0 msbpair k=2
xm6p b6ap b6bn dp6 mp6 ga1 ga2 nf dpdb r1 r2 vref vddl vdd 0 msbpair k=1
xm6n b6an b6bp dn6 mn6 ga1 ga2 nf dpdb r1 r2 vref vddl vdd 0 msbpair k=1

* PATH CURRENTS
* both ends of each path (one device on the reservoir paths), at the rail and at the half
* PSP's ids is a magnitude, and sdint gives the sign of vds.
.save v(step) v(trk) v(r1) v(r2) v(ga1) v(ga2)
+ @n.xm8p.xpa1.nsg13_lv_pmos[ids] @n.xm8p.xpa1.nsg13_lv_pmos[sdint] @n.xm8p.xpa2.nsg13_lv_pmos[ids] @n.xm8p.xpa2.nsg13_lv_pmos[sdint] @n.xm8p.xna1.nsg13_lv_nmos[ids] @n.xm8p.xna1.nsg13_lv_nmos[sdint] @n.xm8p.xna2.nsg13_lv_nmos[ids] @n.xm8p.xna2.nsg13_lv_nmos[sdint] @n.xm8p.xna3.nsg13_lv_nmos[ids] @n.xm8p.xna3.nsg13_lv_nmos[sdint] @n.xm8p.xna3.nsg13_lv_nmos[ids] @n.xm8p.xna3.nsg13_lv_nmos[sdint] @n.xm8p.xpa3.nsg13_lv_pmos[ids] @n.xm8p.xpa3.nsg13_lv_pmos[sdint] @n.xm8p.xpa3.nsg13_lv_pmos[ids] @n.xm8p.xpa3.nsg13_lv_pmos[sdint]
+ @n.xm8p.xpb1.nsg13_lv_pmos[ids] @n.xm8p.xpb1.nsg13_lv_pmos[sdint] @n.xm8p.xpb2.nsg13_lv_pmos[ids] @n.xm8p.xpb2.nsg13_lv_pmos[sdint] @n.xm8p.xnb1.nsg13_lv_nmos[ids] @n.xm8p.xnb1.nsg13_lv_nmos[sdint] @n.xm8p.xnb2.nsg13_lv_nmos[ids] @n.xm8p.xnb2.nsg13_lv_nmos[sdint] @n.xm8p.xnb3.nsg13_lv_nmos[ids] @n.xm8p.xnb3.nsg13_lv_nmos[sdint] @n.xm8p.xnb3.nsg13_lv_nmos[ids] @n.xm8p.xnb3.nsg13_lv_nmos[sdint] @n.xm8p.xpb3.nsg13_lv_pmos[ids] @n.xm8p.xpb3.nsg13_lv_pmos[sdint] @n.xm8p.xpb3.nsg13_lv_pmos[ids] @n.xm8p.xpb3.nsg13_lv_pmos[sdint]
+ @n.xm8n.xpa1.nsg13_lv_pmos[ids] @n.xm8n.xpa1.nsg13_lv_pmos[sdint] @n.xm8n.xpa2.nsg13_lv_pmos[ids] @n.xm8n.xpa2.nsg13_lv_pmos[sdint] @n.xm8n.xna1.nsg13_lv_nmos[ids] @n.xm8n.xna1.nsg13_lv_nmos[sdint] @n.xm8n.xna2.nsg13_lv_nmos[ids] @n.xm8n.xna2.nsg13_lv_nmos[sdint] @n.xm8n.xna3.nsg13_lv_nmos[ids] @n.xm8n.xna3.nsg13_lv_nmos[sdint] @n.xm8n.xna3.nsg13_lv_nmos[ids] @n.xm8n.xna3.nsg13_lv_nmos[sdint] @n.xm8n.xpa3.nsg13_lv_pmos[ids] @n.xm8n.xpa3.nsg13_lv_pmos[sdint] @n.xm8n.xpa3.nsg13_lv_pmos[ids] @n.xm8n.xpa3.nsg13_lv_pmos[sdint]
+ @n.xm8n.xpb1.nsg13_lv_pmos[ids] @n.xm8n.xpb1.nsg13_lv_pmos[sdint] @n.xm8n.xpb2.nsg13_lv_pmos[ids] @n.xm8n.xpb2.nsg13_lv_pmos[sdint] @n.xm8n.xnb1.nsg13_lv_nmos[ids] @n.xm8n.xnb1.nsg13_lv_nmos[sdint] @n.xm8n.xnb2.nsg13_lv_nmos[ids] @n.xm8n.xnb2.nsg13_lv_nmos[sdint] @n.xm8n.xnb3.nsg13_lv_nmos[ids] @n.xm8n.xnb3.nsg13_lv_nmos[sdint] @n.xm8n.xnb3.nsg13_lv_nmos[ids] @n.xm8n.xnb3.nsg13_lv_nmos[sdint] @n.xm8n.xpb3.nsg13_lv_pmos[ids] @n.xm8n.xpb3.nsg13_lv_pmos[sdint] @n.xm8n.xpb3.nsg13_lv_pmos[ids] @n.xm8n.xpb3.nsg13_lv_pmos[sdint]
+ @n.xm7p.xpa1.nsg13_lv_pmos[ids] @n.xm7p.xpa1.nsg13_lv_pmos[sdint] @n.xm7p.xpa2.nsg13_lv_pmos[ids] @n.xm7p.xpa2.nsg13_lv_pmos[sdint] @n.xm7p.xna1.nsg13_lv_nmos[ids] @n.xm7p.xna1.nsg13_lv_nmos[sdint] @n.xm7p.xna2.nsg13_lv_nmos[ids] @n.xm7p.xna2.nsg13_lv_nmos[sdint] @n.xm7p.xna3.nsg13_lv_nmos[ids] @n.xm7p.xna3.nsg13_lv_nmos[sdint] @n.xm7p.xna3.nsg13_lv_nmos[ids] @n.xm7p.xna3.nsg13_lv_nmos[sdint] @n.xm7p.xpa3.nsg13_lv_pmos[ids] @n.xm7p.xpa3.nsg13_lv_pmos[sdint] @n.xm7p.xpa3.nsg13_lv_pmos[ids] @n.xm7p.xpa3.nsg13_lv_pmos[sdint]
+ @n.xm7p.xpb1.nsg13_lv_pmos[ids] @n.xm7p.xpb1.nsg13_lv_pmos[sdint] @n.xm7p.xpb2.nsg13_lv_pmos[ids] @n.xm7p.xpb2.nsg13_lv_pmos[sdint] @n.xm7p.xnb1.nsg13_lv_nmos[ids] @n.xm7p.xnb1.nsg13_lv_nmos[sdint] @n.xm7p.xnb2.nsg13_lv_nmos[ids] @n.xm7p.xnb2.nsg13_lv_nmos[sdint] @n.xm7p.xnb3.nsg13_lv_nmos[ids] @n.xm7p.xnb3.nsg13_lv_nmos[sdint] @n.xm7p.xnb3.nsg13_lv_nmos[ids] @n.xm7p.xnb3.nsg13_lv_nmos[sdint] @n.xm7p.xpb3.nsg13_lv_pmos[ids] @n.xm7p.xpb3.nsg13_lv_pmos[sdint] @n.xm7p.xpb3.nsg13_lv_pmos[ids] @n.xm7p.xpb3.nsg13_lv_pmos[sdint]
+ @n.xm7n.xpa1.nsg13_lv_pmos[ids] @n.xm7n.xpa1.nsg13_lv_pmos[sdint] @n.xm7n.xpa2.nsg13_lv_pmos[ids] @n.xm7n.xpa2.nsg13_lv_pmos[sdint] @n.xm7n.xna1.nsg13_lv_nmos[ids] @n.xm7n.xna1.nsg13_lv_nmos[sdint] @n.xm7n.xna2.nsg13_lv_nmos[ids] @n.xm7n.xna2.nsg13_lv_nmos[sdint] @n.xm7n.xna3.nsg13_lv_nmos[ids] @n.xm7n.xna3.nsg13_lv_nmos[sdint] @n.xm7n.xna3.nsg13_lv_nmos[ids] @n.xm7n.xna3.nsg13_lv_nmos[sdint] @n.xm7n.xpa3.nsg13_lv_pmos[ids] @n.xm7n.xpa3.nsg13_lv_pmos[sdint] @n.xm7n.xpa3.nsg13_lv_pmos[ids] @n.xm7n.xpa3.nsg13_lv_pmos[sdint]
+ @n.xm7n.xpb1.nsg13_lv_pmos[ids] @n.xm7n.xpb1.nsg13_lv_pmos[sdint] @n.xm7n.xpb2.nsg13_lv_pmos[ids] @n.xm7n.xpb2.nsg13_lv_pmos[sdint] @n.xm7n.xnb1.nsg13_lv_nmos[ids] @n.xm7n.xnb1.nsg13_lv_nmos[sdint] @n.xm7n.xnb2.nsg13_lv_nmos[ids] @n.xm7n.xnb2.nsg13_lv_nmos[sdint] @n.xm7n.xnb3.nsg13_lv_nmos[ids] @n.xm7n.xnb3.nsg13_lv_nmos[sdint] @n.xm7n.xnb3.nsg13_lv_nmos[ids] @n.xm7n.xnb3.nsg13_lv_nmos[sdint] @n.xm7n.xpb3.nsg13_lv_pmos[ids] @n.xm7n.xpb3.nsg13_lv_pmos[sdint] @n.xm7n.xpb3.nsg13_lv_pmos[ids] @n.xm7n.xpb3.nsg13_lv_pmos[sdint]
+ @n.xm6p.xpa1.nsg13_lv_pmos[ids] @n.xm6p.xpa1.nsg13_lv_pmos[sdint] @n.xm6p.xpa2.nsg13_lv_pmos[ids] @n.xm6p.xpa2.nsg13_lv_pmos[sdint] @n.xm6p.xna1.nsg13_lv_nmos[ids] @n.xm6p.xna1.nsg13_lv_nmos[sdint] @n.xm6p.xna2.nsg13_lv_nmos[ids] @n.xm6p.xna2.nsg13_lv_nmos[sdint] @n.xm6p.xna3.nsg13_lv_nmos[ids] @n.xm6p.xna3.nsg13_lv_nmos[sdint] @n.xm6p.xna3.nsg13_lv_nmos[ids] @n.xm6p.xna3.nsg13_lv_nmos[sdint] @n.xm6p.xpa3.nsg13_lv_pmos[ids] @n.xm6p.xpa3.nsg13_lv_pmos[sdint] @n.xm6p.xpa3.nsg13_lv_pmos[ids] @n.xm6p.xpa3.nsg13_lv_pmos[sdint]
+ @n.xm6p.xpb1.nsg13_lv_pmos[ids] @n.xm6p.xpb1.nsg13_lv_pmos[sdint] @n.xm6p.xpb2.nsg13_lv_pmos[ids] @n.xm6p.xpb2.nsg13_lv_pmos[sdint] @n.xm6p.xnb1.nsg13_lv_nmos[ids] @n.xm6p.xnb1.nsg13_lv_nmos[sdint] @n.xm6p.xnb2.nsg13_lv_nmos[ids] @n.xm6p.xnb2.nsg13_lv_nmos[sdint] @n.xm6p.xnb3.nsg13_lv_nmos[ids] @n.xm6p.xnb3.nsg13_lv_nmos[sdint] @n.xm6p.xnb3.nsg13_lv_nmos[ids] @n.xm6p.xnb3.nsg13_lv_nmos[sdint] @n.xm6p.xpb3.nsg13_lv_pmos[ids] @n.xm6p.xpb3.nsg13_lv_pmos[sdint] @n.xm6p.xpb3.nsg13_lv_pmos[ids] @n.xm6p.xpb3.nsg13_lv_pmos[sdint]
+ @n.xm6n.xpa1.nsg13_lv_pmos[ids] @n.xm6n.xpa1.nsg13_lv_pmos[sdint] @n.xm6n.xpa2.nsg13_lv_pmos[ids] @n.xm6n.xpa2.nsg13_lv_pmos[sdint] @n.xm6n.xna1.nsg13_lv_nmos[ids] @n.xm6n.xna1.nsg13_lv_nmos[sdint] @n.xm6n.xna2.nsg13_lv_nmos[ids] @n.xm6n.xna2.nsg13_lv_nmos[sdint] @n.xm6n.xna3.nsg13_lv_nmos[ids] @n.xm6n.xna3.nsg13_lv_nmos[sdint] @n.xm6n.xna3.nsg13_lv_nmos[ids] @n.xm6n.xna3.nsg13_lv_nmos[sdint] @n.xm6n.xpa3.nsg13_lv_pmos[ids] @n.xm6n.xpa3.nsg13_lv_pmos[sdint] @n.xm6n.xpa3.nsg13_lv_pmos[ids] @n.xm6n.xpa3.nsg13_lv_pmos[sdint]
+ @n.xm6n.xpb1.nsg13_lv_pmos[ids] @n.xm6n.xpb1.nsg13_lv_pmos[sdint] @n.xm6n.xpb2.nsg13_lv_pmos[ids] @n.xm6n.xpb2.nsg13_lv_pmos[sdint] @n.xm6n.xnb1.nsg13_lv_nmos[ids] @n.xm6n.xnb1.nsg13_lv_nmos[sdint] @n.xm6n.xnb2.nsg13_lv_nmos[ids] @n.xm6n.xnb2.nsg13_lv_nmos[sdint] @n.xm6n.xnb3.nsg13_lv_nmos[ids] @n.xm6n.xnb3.nsg13_lv_nmos[sdint] @n.xm6n.xnb3.nsg13_lv_nmos[ids] @n.xm6n.xnb3.nsg13_lv_nmos[sdint] @n.xm6n.xpb3.nsg13_lv_pmos[ids] @n.xm6n.xpb3.nsg13_lv_pmos[sdint] @n.xm6n.xpb3.nsg13_lv_pmos[ids] @n.xm6n.xpb3.nsg13_lv_pmos[sdint]

* STEP TIMER PACER
* as in the converter decks (design note 40)
.include $ROOT/bench/pace.inc
bpacet pacet 0 v = pace_band(v(xstp.xd1.n)/{vdd}) + pace_band(v(xstp.xd2.n)/{vdd})
xpacet pacet pace pp=2n
.tran 5n {28*tclk}
.control
set num_threads=1
run
* current from each rail toward each half along each path (vref, 0, r1, r2), at the rail's end (r)
* and at the half's end (h)
let i_8pa_vr = @n.xm8p.xpa1.nsg13_lv_pmos[sdint]*@n.xm8p.xpa1.nsg13_lv_pmos[ids]
let i_8pa_vh = @n.xm8p.xpa2.nsg13_lv_pmos[sdint]*@n.xm8p.xpa2.nsg13_lv_pmos[ids]
let i_8pa_0r = -@n.xm8p.xna1.nsg13_lv_nmos[sdint]*@n.xm8p.xna1.nsg13_lv_nmos[ids]
let i_8pa_0h = -@n.xm8p.xna2.nsg13_lv_nmos[sdint]*@n.xm8p.xna2.nsg13_lv_nmos[ids]
let i_8pa_1r = -@n.xm8p.xna3.nsg13_lv_nmos[sdint]*@n.xm8p.xna3.nsg13_lv_nmos[ids]
let i_8pa_1h = -@n.xm8p.xna3.nsg13_lv_nmos[sdint]*@n.xm8p.xna3.nsg13_lv_nmos[ids]
let i_8pa_2r = @n.xm8p.xpa3.nsg13_lv_pmos[sdint]*@n.xm8p.xpa3.nsg13_lv_pmos[ids]
let i_8pa_2h = @n.xm8p.xpa3.nsg13_lv_pmos[sdint]*@n.xm8p.xpa3.nsg13_lv_pmos[ids]
let i_8pb_vr = @n.xm8p.xpb1.nsg13_lv_pmos[sdint]*@n.xm8p.xpb1.nsg13_lv_pmos[ids]
let i_8pb_vh = @n.xm8p.xpb2.nsg13_lv_pmos[sdint]*@n.xm8p.xpb2.nsg13_lv_pmos[ids]
let i_8pb_0r = -@n.xm8p.xnb1.nsg13_lv_nmos[sdint]*@n.xm8p.xnb1.nsg13_lv_nmos[ids]
let i_8pb_0h = -@n.xm8p.xnb2.nsg13_lv_nmos[sdint]*@n.xm8p.xnb2.nsg13_lv_nmos[ids]
let i_8pb_1r = -@n.xm8p.xnb3.nsg13_lv_nmos[sdint]*@n.xm8p.xnb3.nsg13_lv_nmos[ids]
let i_8pb_1h = -@n.xm8p.xnb3.nsg13_lv_nmos[sdint]*@n.xm8p.xnb3.nsg13_lv_nmos[ids]
let i_8pb_2r = @n.xm8p.xpb3.nsg13_lv_pmos[sdint]*@n.xm8p.xpb3.nsg13_lv_pmos[ids]
let i_8pb_2h = @n.xm8p.xpb3.nsg13_lv_pmos[sdint]*@n.xm8p.xpb3.nsg13_lv_pmos[ids]
let i_8na_vr = @n.xm8n.xpa1.nsg13_lv_pmos[sdint]*@n.xm8n.xpa1.nsg13_lv_pmos[ids]
let i_8na_vh = @n.xm8n.xpa2.nsg13_lv_pmos[sdint]*@n.xm8n.xpa2.nsg13_lv_pmos[ids]
let i_8na_0r = -@n.xm8n.xna1.nsg13_lv_nmos[sdint]*@n.xm8n.xna1.nsg13_lv_nmos[ids]
let i_8na_0h = -@n.xm8n.xna2.nsg13_lv_nmos[sdint]*@n.xm8n.xna2.nsg13_lv_nmos[ids]
let i_8na_1r = -@n.xm8n.xna3.nsg13_lv_nmos[sdint]*@n.xm8n.xna3.nsg13_lv_nmos[ids]
let i_8na_1h = -@n.xm8n.xna3.nsg13_lv_nmos[sdint]*@n.xm8n.xna3.nsg13_lv_nmos[ids]
let i_8na_2r = @n.xm8n.xpa3.nsg13_lv_pmos[sdint]*@n.xm8n.xpa3.nsg13_lv_pmos[ids]
let i_8na_2h = @n.xm8n.xpa3.nsg13_lv_pmos[sdint]*@n.xm8n.xpa3.nsg13_lv_pmos[ids]
let i_8nb_vr = @n.xm8n.xpb1.nsg13_lv_pmos[sdint]*@n.xm8n.xpb1.nsg13_lv_pmos[ids]
let i_8nb_vh = @n.xm8n.xpb2.nsg13_lv_pmos[sdint]*@n.xm8n.xpb2.nsg13_lv_pmos[ids]
let i_8nb_0r = -@n.xm8n.xnb1.nsg13_lv_nmos[sdint]*@n.xm8n.xnb1.nsg13_lv_nmos[ids]
let i_8nb_0h = -@n.xm8n.xnb2.nsg13_lv_nmos[sdint]*@n.xm8n.xnb2.nsg13_lv_nmos[ids]
let i_8nb_1r = -@n.xm8n.xnb3.nsg13_lv_nmos[sdint]*@n.xm8n.xnb3.nsg13_lv_nmos[ids]
let i_8nb_1h = -@n.xm8n.xnb3.nsg13_lv_nmos[sdint]*@n.xm8n.xnb3.nsg13_lv_nmos[ids]
let i_8nb_2r = @n.xm8n.xpb3.nsg13_lv_pmos[sdint]*@n.xm8n.xpb3.nsg13_lv_pmos[ids]
let i_8nb_2h = @n.xm8n.xpb3.nsg13_lv_pmos[sdint]*@n.xm8n.xpb3.nsg13_lv_pmos[ids]
let i_7pa_vr = @n.xm7p.xpa1.nsg13_lv_pmos[sdint]*@n.xm7p.xpa1.nsg13_lv_pmos[ids]
let i_7pa_vh = @n.xm7p.xpa2.nsg13_lv_pmos[sdint]*@n.xm7p.xpa2.nsg13_lv_pmos[ids]
let i_7pa_0r = -@n.xm7p.xna1.nsg13_lv_nmos[sdint]*@n.xm7p.xna1.nsg13_lv_nmos[ids]
let i_7pa_0h = -@n.xm7p.xna2.nsg13_lv_nmos[sdint]*@n.xm7p.xna2.nsg13_lv_nmos[ids]
let i_7pa_1r = -@n.xm7p.xna3.nsg13_lv_nmos[sdint]*@n.xm7p.xna3.nsg13_lv_nmos[ids]
let i_7pa_1h = -@n.xm7p.xna3.nsg13_lv_nmos[sdint]*@n.xm7p.xna3.nsg13_lv_nmos[ids]
let i_7pa_2r = @n.xm7p.xpa3.nsg13_lv_pmos[sdint]*@n.xm7p.xpa3.nsg13_lv_pmos[ids]
let i_7pa_2h = @n.xm7p.xpa3.nsg13_lv_pmos[sdint]*@n.xm7p.xpa3.nsg13_lv_pmos[ids]
let i_7pb_vr = @n.xm7p.xpb1.nsg13_lv_pmos[sdint]*@n.xm7p.xpb1.nsg13_lv_pmos[ids]
let i_7pb_vh = @n.xm7p.xpb2.nsg13_lv_pmos[sdint]*@n.xm7p.xpb2.nsg13_lv_pmos[ids]
let i_7pb_0r = -@n.xm7p.xnb1.nsg13_lv_nmos[sdint]*@n.xm7p.xnb1.nsg13_lv_nmos[ids]
let i_7pb_0h = -@n.xm7p.xnb2.nsg13_lv_nmos[sdint]*@n.xm7p.xnb2.nsg13_lv_nmos[ids]
let i_7pb_1r = -@n.xm7p.xnb3.nsg13_lv_nmos[sdint]*@n.xm7p.xnb3.nsg13_lv_nmos[ids]
let i_7pb_1h = -@n.xm7p.xnb3.nsg13_lv_nmos[sdint]*@n.xm7p.xnb3.nsg13_lv_nmos[ids]
let i_7pb_2r = @n.xm7p.xpb3.nsg13_lv_pmos[sdint]*@n.xm7p.xpb3.nsg13_lv_pmos[ids]
let i_7pb_2h = @n.xm7p.xpb3.nsg13_lv_pmos[sdint]*@n.xm7p.xpb3.nsg13_lv_pmos[ids]
let i_7na_vr = @n.xm7n.xpa1.nsg13_lv_pmos[sdint]*@n.xm7n.xpa1.nsg13_lv_pmos[ids]
let i_7na_vh = @n.xm7n.xpa2.nsg13_lv_pmos[sdint]*@n.xm7n.xpa2.nsg13_lv_pmos[ids]
let i_7na_0r = -@n.xm7n.xna1.nsg13_lv_nmos[sdint]*@n.xm7n.xna1.nsg13_lv_nmos[ids]
let i_7na_0h = -@n.xm7n.xna2.nsg13_lv_nmos[sdint]*@n.xm7n.xna2.nsg13_lv_nmos[ids]
let i_7na_1r = -@n.xm7n.xna3.nsg13_lv_nmos[sdint]*@n.xm7n.xna3.nsg13_lv_nmos[ids]
let i_7na_1h = -@n.xm7n.xna3.nsg13_lv_nmos[sdint]*@n.xm7n.xna3.nsg13_lv_nmos[ids]
let i_7na_2r = @n.xm7n.xpa3.nsg13_lv_pmos[sdint]*@n.xm7n.xpa3.nsg13_lv_pmos[ids]
let i_7na_2h = @n.xm7n.xpa3.nsg13_lv_pmos[sdint]*@n.xm7n.xpa3.nsg13_lv_pmos[ids]
let i_7nb_vr = @n.xm7n.xpb1.nsg13_lv_pmos[sdint]*@n.xm7n.xpb1.nsg13_lv_pmos[ids]
let i_7nb_vh = @n.xm7n.xpb2.nsg13_lv_pmos[sdint]*@n.xm7n.xpb2.nsg13_lv_pmos[ids]
let i_7nb_0r = -@n.xm7n.xnb1.nsg13_lv_nmos[sdint]*@n.xm7n.xnb1.nsg13_lv_nmos[ids]
let i_7nb_0h = -@n.xm7n.xnb2.nsg13_lv_nmos[sdint]*@n.xm7n.xnb2.nsg13_lv_nmos[ids]
let i_7nb_1r = -@n.xm7n.xnb3.nsg13_lv_nmos[sdint]*@n.xm7n.xnb3.nsg13_lv_nmos[ids]
let i_7nb_1h = -@n.xm7n.xnb3.nsg13_lv_nmos[sdint]*@n.xm7n.xnb3.nsg13_lv_nmos[ids]
let i_7nb_2r = @n.xm7n.xpb3.nsg13_lv_pmos[sdint]*@n.xm7n.xpb3.nsg13_lv_pmos[ids]
let i_7nb_2h = @n.xm7n.xpb3.nsg13_lv_pmos[sdint]*@n.xm7n.xpb3.nsg13_lv_pmos[ids]
let i_6pa_vr = @n.xm6p.xpa1.nsg13_lv_pmos[sdint]*@n.xm6p.xpa1.nsg13_lv_pmos[ids]
let i_6pa_vh = @n.xm6p.xpa2.nsg13_lv_pmos[sdint]*@n.xm6p.xpa2.nsg13_lv_pmos[ids]
let i_6pa_0r = -@n.xm6p.xna1.nsg13_lv_nmos[sdint]*@n.xm6p.xna1.nsg13_lv_nmos[ids]
let i_6pa_0h = -@n.xm6p.xna2.nsg13_lv_nmos[sdint]*@n.xm6p.xna2.nsg13_lv_nmos[ids]
let i_6pa_1r = -@n.xm6p.xna3.nsg13_lv_nmos[sdint]*@n.xm6p.xna3.nsg13_lv_nmos[ids]
let i_6pa_1h = -@n.xm6p.xna3.nsg13_lv_nmos[sdint]*@n.xm6p.xna3.nsg13_lv_nmos[ids]
let i_6pa_2r = @n.xm6p.xpa3.nsg13_lv_pmos[sdint]*@n.xm6p.xpa3.nsg13_lv_pmos[ids]
let i_6pa_2h = @n.xm6p.xpa3.nsg13_lv_pmos[sdint]*@n.xm6p.xpa3.nsg13_lv_pmos[ids]
let i_6pb_vr = @n.xm6p.xpb1.nsg13_lv_pmos[sdint]*@n.xm6p.xpb1.nsg13_lv_pmos[ids]
let i_6pb_vh = @n.xm6p.xpb2.nsg13_lv_pmos[sdint]*@n.xm6p.xpb2.nsg13_lv_pmos[ids]
let i_6pb_0r = -@n.xm6p.xnb1.nsg13_lv_nmos[sdint]*@n.xm6p.xnb1.nsg13_lv_nmos[ids]
let i_6pb_0h = -@n.xm6p.xnb2.nsg13_lv_nmos[sdint]*@n.xm6p.xnb2.nsg13_lv_nmos[ids]
let i_6pb_1r = -@n.xm6p.xnb3.nsg13_lv_nmos[sdint]*@n.xm6p.xnb3.nsg13_lv_nmos[ids]
let i_6pb_1h = -@n.xm6p.xnb3.nsg13_lv_nmos[sdint]*@n.xm6p.xnb3.nsg13_lv_nmos[ids]
let i_6pb_2r = @n.xm6p.xpb3.nsg13_lv_pmos[sdint]*@n.xm6p.xpb3.nsg13_lv_pmos[ids]
let i_6pb_2h = @n.xm6p.xpb3.nsg13_lv_pmos[sdint]*@n.xm6p.xpb3.nsg13_lv_pmos[ids]
let i_6na_vr = @n.xm6n.xpa1.nsg13_lv_pmos[sdint]*@n.xm6n.xpa1.nsg13_lv_pmos[ids]
let i_6na_vh = @n.xm6n.xpa2.nsg13_lv_pmos[sdint]*@n.xm6n.xpa2.nsg13_lv_pmos[ids]
let i_6na_0r = -@n.xm6n.xna1.nsg13_lv_nmos[sdint]*@n.xm6n.xna1.nsg13_lv_nmos[ids]
let i_6na_0h = -@n.xm6n.xna2.nsg13_lv_nmos[sdint]*@n.xm6n.xna2.nsg13_lv_nmos[ids]
let i_6na_1r = -@n.xm6n.xna3.nsg13_lv_nmos[sdint]*@n.xm6n.xna3.nsg13_lv_nmos[ids]
let i_6na_1h = -@n.xm6n.xna3.nsg13_lv_nmos[sdint]*@n.xm6n.xna3.nsg13_lv_nmos[ids]
let i_6na_2r = @n.xm6n.xpa3.nsg13_lv_pmos[sdint]*@n.xm6n.xpa3.nsg13_lv_pmos[ids]
let i_6na_2h = @n.xm6n.xpa3.nsg13_lv_pmos[sdint]*@n.xm6n.xpa3.nsg13_lv_pmos[ids]
let i_6nb_vr = @n.xm6n.xpb1.nsg13_lv_pmos[sdint]*@n.xm6n.xpb1.nsg13_lv_pmos[ids]
let i_6nb_vh = @n.xm6n.xpb2.nsg13_lv_pmos[sdint]*@n.xm6n.xpb2.nsg13_lv_pmos[ids]
let i_6nb_0r = -@n.xm6n.xnb1.nsg13_lv_nmos[sdint]*@n.xm6n.xnb1.nsg13_lv_nmos[ids]
let i_6nb_0h = -@n.xm6n.xnb2.nsg13_lv_nmos[sdint]*@n.xm6n.xnb2.nsg13_lv_nmos[ids]
let i_6nb_1r = -@n.xm6n.xnb3.nsg13_lv_nmos[sdint]*@n.xm6n.xnb3.nsg13_lv_nmos[ids]
let i_6nb_1h = -@n.xm6n.xnb3.nsg13_lv_nmos[sdint]*@n.xm6n.xnb3.nsg13_lv_nmos[ids]
let i_6nb_2r = @n.xm6n.xpb3.nsg13_lv_pmos[sdint]*@n.xm6n.xpb3.nsg13_lv_pmos[ids]
let i_6nb_2h = @n.xm6n.xpb3.nsg13_lv_pmos[sdint]*@n.xm6n.xpb3.nsg13_lv_pmos[ids]
set wr_singlescale
set wr_vecnames
wrdata msbstep.txt step r1 r2 ga1 ga2 i_8pa_vr i_8pa_vh i_8pa_0r i_8pa_0h i_8pa_1r i_8pa_1h i_8pa_2r i_8pa_2h i_8pb_vr i_8pb_vh i_8pb_0r i_8pb_0h i_8pb_1r i_8pb_1h i_8pb_2r i_8pb_2h i_8na_vr i_8na_vh i_8na_0r i_8na_0h i_8na_1r i_8na_1h i_8na_2r i_8na_2h i_8nb_vr i_8nb_vh i_8nb_0r i_8nb_0h i_8nb_1r i_8nb_1h i_8nb_2r i_8nb_2h i_7pa_vr i_7pa_vh i_7pa_0r i_7pa_0h i_7pa_1r i_7pa_1h i_7pa_2r i_7pa_2h i_7pb_vr i_7pb_vh i_7pb_0r i_7pb_0h i_7pb_1r i_7pb_1h i_7pb_2r i_7pb_2h i_7na_vr i_7na_vh i_7na_0r i_7na_0h i_7na_1r i_7na_1h i_7na_2r i_7na_2h i_7nb_vr i_7nb_vh i_7nb_0r i_7nb_0h i_7nb_1r i_7nb_1h i_7nb_2r i_7nb_2h i_6pa_vr i_6pa_vh i_6pa_0r i_6pa_0h i_6pa_1r i_6pa_1h i_6pa_2r i_6pa_2h i_6pb_vr i_6pb_vh i_6pb_0r i_6pb_0h i_6pb_1r i_6pb_1h i_6pb_2r i_6pb_2h i_6na_vr i_6na_vh i_6na_0r i_6na_0h i_6na_1r i_6na_1h i_6na_2r i_6na_2h i_6nb_vr i_6nb_vh i_6nb_0r i_6nb_0h i_6nb_1r i_6nb_1h i_6nb_2r i_6nb_2h
echo "msbstep: arrays extracted, pair drivers schematic (msbpair); figures from tools/msb_figures.py"
quit
.endc
.end
