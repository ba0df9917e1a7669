* trimdrv: driver of C3, the gain-trim group (design review R2).
*   trk = 1 (track): the output stage is off and a transmission gate shorts bot to top, so C3 holds no
*   input charge; trk falls (the sampling instant): the short opens at once, and about 2 ns later,
*   once the sampling switches are off, bot goes to vref; then d = 1 moves it down like an LSB group.
*   pd = 1: bot = 0, the vref path open.
* The input sampled is then 511 Cu + Cd + Cpar - C3, exact for Cd = 9 Cu - Cpar.
* Output stage: bot = vref while en & !d & !pd (three PMOS in series from vref, gated by enb, d, pd);
* bot = 0 while en & d, or pd (NMOS: en and d in series, pd beside them); open otherwise (track).
* pd is in series with every vref path and beside every ground path, so no vref switch is on while a
* ground switch is, and in power-down bot sits at 0 whatever the cut rail does (design review R11).
* The decode runs on vddl, cut in power-down (en = enb = 0 there: the pd devices decide).
.subckt trimdrv bot top trk d pd vref vddl vdd vss
xi1 trk trkb vddl vss inv
xi2 trkb trkbb vddl vss inv
* the short: a small TG (each um adds junction capacitance to the top plate)
xsh bot top trkbb trkb vddl vss tgate wn=0.3u wp=0.3u
* delay of trk's fall, about 2 ns: four long-channel inverters
xd1 trkb n1 vddl vss inv lnm=0.8u lpm=0.8u wn=0.15u wp=0.3u
xd2 n1 n2 vddl vss inv lnm=0.8u lpm=0.8u wn=0.15u wp=0.3u
xd3 n2 n3 vddl vss inv lnm=0.8u lpm=0.8u wn=0.15u wp=0.3u
xd4 n3 trkbd vddl vss inv lnm=0.8u lpm=0.8u wn=0.15u wp=0.3u
* en = !trk & !trk_delayed: rises 2 ns after trk falls, falls as soon as trk rises; the delayed, slow
* input on the NAND's top NMOS, next to the output (as in stepgen: no inner node left at vddl - Vt)
xe1 trkbd trkb enb vddl vss nand2
xe2 enb en vddl vss inv
* output stage: C3 = 8 Cu = 108 fF; a single 0.6/0.3 um pair settles it in well under 1 ns, so the
* three series PMOS take 1.8 um each and the series NMOS 0.6 um
XMP1 xp1 enb vref vdd sg13_lv_pmos w=1.8u l=0.13u as=0.54p ad=0.54p ps=4.2u pd=4.2u
XMP2 xp2 d xp1 vdd sg13_lv_pmos w=1.8u l=0.13u as=0.54p ad=0.54p ps=4.2u pd=4.2u
XMP3 bot pd xp2 vdd sg13_lv_pmos w=1.8u l=0.13u as=0.54p ad=0.54p ps=4.2u pd=4.2u
XMN1 bot en xn1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMN2 xn1 d vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMN3 bot pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends trimdrv
