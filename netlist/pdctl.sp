* Power-down sequencing and the cut logic rail vddl
.subckt pdctl wake wke wkl clr dpd dpdb vddl vdd vss
* The order is read off vddl, with no deliberate delay: at entry the drivers' power-down
* dpd and the clamps follow vddl's fall, and at wake they release once vddl is up
* (design note 22).

* HEADER
xi1 wake wb vdd vss inv
* hv 40 um: a few hundred ohm at ss -40 C, 1.08 V
* 2 pF filled in a few ns; tens of pA off at ff, 85 C
XMH vddl wb vdd vdd sg13_hv_pmos w=40u l=0.45u as=12p ad=12p ps=80.6u pd=80.6u

* RAIL DISCHARGE
* 1 um: under the sense threshold in 10 to 30 ns
XMD vddl wb vss vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* RAIL DECOUPLING
* 2 pF: a decision's 80 fC dips 40 mV
xcd vddl vss cap_cmim w=36u l=36u

* RAIL SENSE
* threshold about vdd/2
* buffered for twenty-odd gates
xs vddl vs vdd vss inv
xs1 vs dpdb vdd vss inv wn=0.6u wp=1.2u
xs2 dpdb dpd vdd vss inv wn=1.2u wp=2.4u
* clr = dpd, the sampler's top-plate clamps
xcl dpdb clr vdd vss inv wn=0.6u wp=1.2u

* RESERVOIR CONTROL
* wke = wake | dpdb releases the top clamps, wkl = wake & dpdb drives the bottoms
xe1 wake dpdb wkeb vdd vss nor2
xe2 wkeb wke vdd vss inv
xl1 wake dpdb wklb vdd vss nand2
xl2 wklb wkl vdd vss inv
.ends pdctl
