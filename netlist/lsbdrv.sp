* lsbdrv: bottom-plate driver of one LSB group (C5, C4, C2, C1, C0): an inverter from vref to vss.
*   d = 1: this side's group has moved down (bot = 0); d = 0: bot = vref. pd = 1: bot = 0.
* The decode x = !(d | pd) runs on vddl, the rail cut in power-down; the gate that drives the output
* stage is on the uncut vdd, so with vddl collapsed x sits at 0, g at vdd, the vref PMOS stays off and
* the NMOS holds bot at 0 for as long as power-down lasts.
* wp/wn size the output stage to its group: tau <= 2.5 ns at slow, C5 = 32 Cu = 0.43 pF needs
* R <= 5.8 kohm; the defaults suit C5 and C4, the three small groups take the minimum.
.subckt lsbdrv bot d pd vref vddl vdd vss wp=1u wn=0.5u
xnr d pd x vddl vss nor2
* last gate on the uncut vdd (holds the vref switch off in power-down)
xg x g vdd vss inv wn=0.3u wp=0.6u
XMP bot g vref vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
XMN bot g vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
.ends lsbdrv
