* Driver of C3, the gain-trim group
.subckt trimdrv bot top trk d pd vref vddl vdd vss
* C3 is shorted to its top plate in track and holds no input charge, so the input is
* sampled on 511 Cu + Cd + Cpar - C3, exact for Cd = 9 Cu - Cpar.
xi1 trk trkb vddl vss inv
xi2 trkb trkbb vddl vss inv

* TOP-PLATE SHORT
* small, each um adds junction capacitance to the top plate
xsh bot top trkbb trkb vddl vss tgate wn=0.3u wp=0.3u

* ENABLE DELAY
* 2 ns, so vref follows the sampling switches' opening
xd1 trkb n1 vddl vss inv lnm=0.8u lpm=0.8u wn=0.15u wp=0.3u
xd2 n1 n2 vddl vss inv lnm=0.8u lpm=0.8u wn=0.15u wp=0.3u
xd3 n2 n3 vddl vss inv lnm=0.8u lpm=0.8u wn=0.15u wp=0.3u
xd4 n3 trkbd vddl vss inv lnm=0.8u lpm=0.8u wn=0.15u wp=0.3u
* en = !trk & !trk_delayed, late input on the top NMOS
xe1 trkbd trkb enb vddl vss nand2
xe2 enb en vddl vss inv

* OUTPUT STAGE
* bot = vref while en & !d & !pd, 0 while en & d or pd, open in track
* The decode is on vddl. pd, in series with the vref path and beside the ground path,
* holds bot at 0 in power-down whatever vddl does, and no vref path meets a ground path.
* 108 fF: one 0.6/0.3 um pair settles well under 1 ns
* three series PMOS at 1.8 um, two NMOS at 0.6 um
XMP1 xp1 enb vref vdd sg13_lv_pmos w=1.8u l=0.13u as=0.54p ad=0.54p ps=4.2u pd=4.2u
XMP2 xp2 d xp1 vdd sg13_lv_pmos w=1.8u l=0.13u as=0.54p ad=0.54p ps=4.2u pd=4.2u
XMP3 bot pd xp2 vdd sg13_lv_pmos w=1.8u l=0.13u as=0.54p ad=0.54p ps=4.2u pd=4.2u
XMN1 bot en xn1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMN2 xn1 d vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMN3 bot pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends trimdrv
