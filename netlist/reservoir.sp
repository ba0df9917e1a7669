* reservoir: the two reservoir capacitors of step-wise charging, R1 ~ vref/3 and R2 ~ 2 vref/3,
* shared by all twelve MSB halves ("Low-power analog-to-digital conversion", section 6.3.6).
* Each is three equal cap_cmim segments with their top plates on r1 (r2). In power-down (wke = wkl = 0)
* both plates of every segment are at 0. At wake the top clamps open first (wke), then (wkl) the bottom
* plate of one R1 segment and of two R2 segments goes to vref: by capacitive division r1 starts at
* vref/3 and r2 at 2 vref/3 with no settling time. At power-down entry the bottoms fall first (wkl),
* which brings r1 and r2 back near 0, and then the clamps close (wke).
* Segment: 34 x 34 um cap_cmim, about 1.73 pF = one C8 half, so each reservoir is 5.2 pF; a C8 half
* stepping through it moves it by at most 1.7/(5.2+1.7) * vref/3 = 80 mV, which only costs energy:
* the last step of every half goes to vref or 0, not to a reservoir.
.subckt reservoir r1 r2 wke wkl vref vdd vss
xc11 r1 b11 cap_cmim w=34u l=34u
xc12 r1 vss cap_cmim w=34u l=34u
xc13 r1 vss cap_cmim w=34u l=34u
xc21 r2 b21 cap_cmim w=34u l=34u
xc22 r2 b22 cap_cmim w=34u l=34u
xc23 r2 vss cap_cmim w=34u l=34u
* top clamps, on while wke = 0: 1 um NMOS, about 1 kohm, empties 5 pF in tens of ns
xiw wke wkeb vdd vss inv
XMC1 r1 wkeb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMC2 r2 wkeb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* bottom drivers: inverters from vref, driven by wkl inverted; slow enough (W = 1 um) that the
* division does not ring
xil wkl wklb vdd vss inv
XMP1 b11 wklb vref vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMN1 b11 wklb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMP2 b21 wklb vref vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMN2 b21 wklb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMP3 b22 wklb vref vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMN3 b22 wklb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* estimated wire loads: reservoir buses run past all twelve MSB drivers
cw1 r1 vss 20f
cw2 r2 vss 20f
.ends reservoir
