* pdctl: power-down sequencing and the cut logic rail vddl (design reviews R4, R5, R8, R9).
* wake is the controller's (0 in power-down, set to 0 at once by pd). vddl feeds the drivers' decode,
* the step timer and the comparator; a sg13_hv header connects it to vdd while wake = 1, and a sg13_hv
* NMOS empties it while wake = 0.
* The order is set by the rail itself: a sense inverter on vdd reads vddl, and dpd (the drivers'
* power-down, on vdd) is high only while vddl is below the sense threshold (about vdd/2):
*   power-down entry (wake falls): header off, vddl falls; the reservoir bottoms fall at once;
*     only once vddl is down (the comparator's nodes, on vddl, with it) do dpd and the drivers'
*     collapsing decode put every bottom plate at 0, and the top-plate clamps and the reservoir top
*     clamps close together with them. A bottom plate's fall pushes its top plate down by up to
*     0.55 V (from the sampling state: 287 of 521 units at vref) whatever the top held, and the
*     junctions stop it near -0.5 V: with the comparator's dp and dn then near 0 instead of at vdd,
*     its input pair sees about 1 V, not vdd + 0.5 V (design review R9). Closing the clamps first
*     would not help: the plate would start from 0 and go to -0.5 V.
*   wake (wake rises): header on, vddl rises in a few ns; the reservoir top clamps open at once; once
*     vddl is up, dpd falls (the drivers take their rest levels, the comparator's latch is released),
*     the reservoir bottoms divide and the top-plate clamps open.
* Outputs:
*   dpd, dpdb = the drivers' power-down and its complement (on vdd);
*   wke = wake | dpdb, wkl = wake & dpdb: the reservoir's top-clamp release and its bottom drive;
*   clr = dpd: the sampler's top-plate clamps.
* Nothing here has a deliberate delay: 24 MOS, against 38 with the two long-channel delay lines of
* the first cut, and no timing that a corner can undo.
.subckt pdctl wake wke wkl clr dpd dpdb vddl vdd vss
* wake's own inverter: the header's gate (wb = 1 in power-down)
xi1 wake wb vdd vss inv
* header: sg13_hv PMOS, W = 40 um, L = 0.45 um: a few hundred ohm at ss -40 C, 1.08 V; its off
* leakage is tens of pA at ff 85 C. It fills the rail's 2 pF in a few ns at wake.
XMH vddl wb vdd vdd sg13_hv_pmos w=40u l=0.45u as=12p ad=12p ps=80.6u pd=80.6u
* rail discharge: sg13_hv NMOS, on with the header off: vddl below the sense threshold within about
* 10 ns (fast) to 30 ns (slow), at 0 well before the power-down current is read. W = 1 um: wider
* only speeds the entry, which waits on nothing but this. Off leakage tens of pA at ff 85 C.
XMD vddl wb vss vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* decoupling of the cut rail: the switching logic and the comparator draw their edge current from
* here, not through the header. 2 pF cap_cmim (a decision draws about 80 fC: 40 mV).
xcd vddl vss cap_cmim w=36u l=36u
* sense: minimum inverter on vdd with vddl at its input (threshold about vdd/2); then a buffer
* for the twenty-odd gates on dpd and dpdb
xs vddl vs vdd vss inv
xs1 vs dpdb vdd vss inv wn=0.6u wp=1.2u
xs2 dpdb dpd vdd vss inv wn=1.2u wp=2.4u
xcl dpdb clr vdd vss inv wn=0.6u wp=1.2u
* reservoir: wke = wake | dpdb, wkl = wake & dpdb
xe1 wake dpdb wkeb vdd vss nor2
xe2 wkeb wke vdd vss inv
xl1 wake dpdb wklb vdd vss nand2
xl2 wklb wkl vdd vss inv
.ends pdctl
