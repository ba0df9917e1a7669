* Reservoirs of step-wise charging, R1 near vref/3 and R2 near 2 vref/3
.subckt reservoir r1 r2 wke wkl vref vdd vss
* SEGMENTS
* At wake the top clamps open, then the bottoms of one R1 and two R2 segments go to vref,
* so the division sets r1 to vref/3 and r2 to 2 vref/3 with no settling ("Low-power
* analog-to-digital conversion", section 6.3.6). Power-down entry runs in reverse.
* 34 um, 1.73 pF, one C8 half: a step moves 5.2 pF by at most 80 mV
* energy only, the last step goes to vref or 0
xc11 r1 b11 cap_cmim w=34u l=34u
xc12 r1 vss cap_cmim w=34u l=34u
xc13 r1 vss cap_cmim w=34u l=34u
xc21 r2 b21 cap_cmim w=34u l=34u
xc22 r2 b22 cap_cmim w=34u l=34u
xc23 r2 vss cap_cmim w=34u l=34u

* TOP CLAMPS
* 1 um, about 1 kohm: 5 pF empty in tens of ns
xiw wke wkeb vdd vss inv
XMC1 r1 wkeb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMC2 r2 wkeb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* BOTTOM DRIVERS
* 1 um, slow enough not to ring
xil wkl wklb vdd vss inv
XMP1 b11 wklb vref vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMN1 b11 wklb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMP2 b21 wklb vref vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMN2 b21 wklb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMP3 b22 wklb vref vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMN3 b22 wklb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* WIRE LOADS
* buses past twelve MSB drivers
cw1 r1 vss 20f
cw2 r2 vss 20f
.ends reservoir
