* CMOS inverter
.subckt inv a y vdd vss wn=0.3u wp=0.6u lnm=0.13u lpm=0.13u
* junctions from 0.30 um of diffusion beside the gate (contact spacing)
XMP y a vdd vdd sg13_lv_pmos w={wp} l={lpm} as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
XMN y a vss vss sg13_lv_nmos w={wn} l={lnm} as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
.ends inv
