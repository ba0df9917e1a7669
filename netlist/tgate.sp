* CMOS transmission gate, on while en = 1
.subckt tgate a b en enb vdd vss wn=0.5u wp=1.0u
* bulks to the rails
XMN a en b vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
XMP a enb b vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
.ends tgate
