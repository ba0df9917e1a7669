* pdctl: power-down sequencing and the cut logic rail (design reviews R4, R5, R8).
* wake is the controller's (0 in power-down, set to 0 at once by pd). Two delayed copies of it,
* wd1 (about 3 ns) and wd2 (about 6 ns), order what moves:
*   at wake (wake rises):            header on -> (d1) drivers leave power-down, bottoms to their
*                                    rest levels -> (d2) reservoir bottoms divide, top clamps open;
*   at power-down entry (wake falls): top clamps close, reservoir bottoms fall -> (d1) drivers put
*                                    every bottom at 0 -> (d2) header off, reservoir tops clamped.
* So the top plates sit at 0 before and while the bottom plates move (R8), and the drivers' decode
* has its rail before it leaves power-down and keeps it until it has entered it.
* Outputs:
*   hdr_b = !(wake | wd2): gate of the sg13_hv PMOS header of vddl (R5: an lv or long-channel header
*           would leak) and of its discharge NMOS;
*   dpd   = !wd1: the drivers' and stepgen's power-down;
*   wke   = wake | wd2, wkl = wake & wd2: the reservoir's clamp release and its bottom drive;
*   clr   = !wkl: the sampler's top-plate clamps.
.subckt pdctl wake wke wkl clr dpd vddl vdd vss
xi1 wake wb vdd vss inv
xi2 wb w1 vdd vss inv
* two delays of about 3 ns each: long-channel inverters, four a delay
xd1 w1 n1 vdd vss inv lnm=1u lpm=1u wn=0.15u wp=0.3u
xd2 n1 n2 vdd vss inv lnm=1u lpm=1u wn=0.15u wp=0.3u
xd3 n2 n3 vdd vss inv lnm=1u lpm=1u wn=0.15u wp=0.3u
xd4 n3 wd1 vdd vss inv lnm=1u lpm=1u wn=0.15u wp=0.3u
xd5 wd1 n5 vdd vss inv lnm=1u lpm=1u wn=0.15u wp=0.3u
xd6 n5 n6 vdd vss inv lnm=1u lpm=1u wn=0.15u wp=0.3u
xd7 n6 n7 vdd vss inv lnm=1u lpm=1u wn=0.15u wp=0.3u
xd8 n7 wd2 vdd vss inv lnm=1u lpm=1u wn=0.15u wp=0.3u
* wke = w1 | wd2; wkl = w1 & wd2
xe1 w1 wd2 hdr_b vdd vss nor2
xe2 hdr_b wke vdd vss inv
xl1 w1 wd2 wklb vdd vss nand2
xl2 wklb wkl vdd vss inv
xc1 wkl clr vdd vss inv wn=0.6u wp=1.2u
xc2 wd1 dpd vdd vss inv wn=0.6u wp=1.2u
* header: sg13_hv PMOS, W = 40 um, L = 0.45 um: a few hundred ohm at ss -40 C, 1.08 V; its off
* leakage is tens of pA at ff 85 C.
XMH vddl hdr_b vdd vdd sg13_hv_pmos w=40u l=0.45u as=12p ad=12p ps=80.6u pd=80.6u
* rail discharge: sg13_hv NMOS, on with the header off, so vddl is at 0 within nanoseconds of the
* header opening rather than after microseconds of leakage; nothing in power-down waits on the rail
* collapsing. Off leakage at ff 85 C is tens of pA.
XMD vddl hdr_b vss vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* decoupling of the cut rail: the switching logic draws its edge current from here, not through the
* header. 2 pF cap_cmim.
xcd vddl vss cap_cmim w=36u l=36u
.ends pdctl
