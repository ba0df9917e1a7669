* trimdrv: driver of C3, the gain-trim group (design review R2).
*   trk = 1 (track): the output stage is off and a transmission gate shorts bot to top, so C3 holds no
*   input charge; trk falls (the sampling instant): the short opens at once, and about 2 ns later,
*   once the sampling switches are off, bot goes to vref; then d = 1 moves it down like an LSB group.
*   pd = 1: bot = 0.
* The input sampled is then 511 Cu + Cd + Cpar - C3, exact for Cd = 9 Cu - Cpar.
* Decode on vddl (cut in power-down); the two gates that drive the output stage are on the uncut vdd.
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
* en = !trk & !trk_delayed: rises 2 ns after trk falls, falls as soon as trk rises
xe1 trkb trkbd enb vddl vss nand2
xe2 enb en vddl vss inv
xid d db vddl vss inv
* vref switch gate (active low, on vdd): gv = !(en & !d); vdd when vddl is down
xgv en db gv vdd vss nand2
* ground switch gate (on vdd): g0 = pd | (en & d) = nand(pdb, nand(en, d))
xpd pd pdb vdd vss inv
xed en d edb vddl vss nand2
xg0 pdb edb g0 vdd vss nand2
* output stage: C3 = 8 Cu = 108 fF, small devices settle it in well under 1 ns
XMP bot gv vref vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMN bot g0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends trimdrv
