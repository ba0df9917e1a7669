* LSB bottom-plate driver, a NOR gate supplied from vref
.subckt lsbdrv bot d pd vref vdd vss wp=1u wn=0.5u
* Both inputs are on vdd, not the cut rail: pd holds bot at 0 and the vref path open
* for the whole power-down, and a gate at vdd >= 1.08 V keeps a PMOS from 1.0 V off.
* tau <= 2.5 ns at slow: 5.8 kohm on C5 (0.43 pF)

* PULL-UP FROM VREF
* bot = vref only while d = 0 and pd = 0
* 2 wp each, one wp in all
XMP1 x d vref vdd sg13_lv_pmos w={2*wp} l=0.13u as={2*wp*0.3u} ad={2*wp*0.3u} ps={2*(2*wp+0.3u)} pd={2*(2*wp+0.3u)}
XMP2 bot pd x vdd sg13_lv_pmos w={2*wp} l=0.13u as={2*wp*0.3u} ad={2*wp*0.3u} ps={2*(2*wp+0.3u)} pd={2*(2*wp+0.3u)}

* PULL-DOWN
XMN1 bot d vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
XMN2 bot pd vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
.ends lsbdrv
