* lsbdrv: bottom-plate driver of one LSB group (C5, C4, C2, C1, C0): a NOR gate whose supply is vref.
*   d = 1: this side's group has moved down (bot = 0); d = 0: bot = vref. pd = 1: bot = 0.
* bot = vref only while d = 0 and pd = 0: two PMOS in series from vref, two NMOS in parallel to vss.
* Its inputs are the controller's bit and the drivers' power-down (pdctl, on vdd), so nothing here
* depends on the cut rail: in power-down the pd NMOS holds bot at 0 and the pd PMOS holds vref off for
* as long as it lasts, and no vref path meets a ground path (design reviews R5, R11). A gate at vdd
* keeps a PMOS whose source sits at vref = 1.0 V off (vdd >= 1.08 V). Four devices, where the first cut
* had a nor2 on the cut rail and an inverter on vdd in front of an inverter stage (eight).
* wp/wn size the stage to its group: tau <= 2.5 ns at slow, C5 = 32 Cu = 0.43 pF needs R <= 5.8 kohm;
* each series PMOS is twice wp, so the pull-up has the resistance of one PMOS of width wp.
.subckt lsbdrv bot d pd vref vdd vss wp=1u wn=0.5u
XMP1 x d vref vdd sg13_lv_pmos w={2*wp} l=0.13u as={2*wp*0.3u} ad={2*wp*0.3u} ps={2*(2*wp+0.3u)} pd={2*(2*wp+0.3u)}
XMP2 bot pd x vdd sg13_lv_pmos w={2*wp} l=0.13u as={2*wp*0.3u} ad={2*wp*0.3u} ps={2*(2*wp+0.3u)} pd={2*(2*wp+0.3u)}
XMN1 bot d vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
XMN2 bot pd vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
.ends lsbdrv
