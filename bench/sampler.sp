sampler bench: sampler and DAC through conversions, calibration, power-down and wake

.param tc = {1/6.5e6}
.param t0 = 100n
.param te = 1n
* falling edge n at t0 + n*tc
* cal falls tskew before trk at the end of the calibration, swept by signoff
.param tskew = 0

* SUPPLIES
* VDDF feeds the fixtures, outside the sampler's power
VDD vdd 0 {vdd}
VDDF vddf 0 {vdd}

* INPUTS
* full scale, swapped while the switches are open: +FS, -FS, +FS (calibration), -FS, +FS, -FS, +FS
VINP srcp 0 PWL(
+ 0 1.1  {t0+10*tc} 1.1  {t0+10*tc+te} 0.1  {t0+23*tc} 0.1  {t0+23*tc+te} 1.1
+ {t0+36*tc} 1.1  {t0+36*tc+te} 0.1  {t0+55*tc} 0.1  {t0+55*tc+te} 1.1  {t0+68*tc} 1.1
+ {t0+68*tc+te} 0.1  {t0+80*tc} 0.1  {t0+80*tc+te} 1.1 )
VINN srcn 0 PWL(
+ 0 0.1  {t0+10*tc} 0.1  {t0+10*tc+te} 1.1  {t0+23*tc} 1.1  {t0+23*tc+te} 0.1
+ {t0+36*tc} 0.1  {t0+36*tc+te} 1.1  {t0+55*tc} 1.1  {t0+55*tc+te} 0.1  {t0+68*tc} 0.1
+ {t0+68*tc+te} 1.1  {t0+80*tc} 1.1  {t0+80*tc+te} 0.1 )
RINP srcp inp 1k
RINN srcn inn 1k

* CONTROLS
* Seven conversions sample at n = 6, 19, 32 (calibration), 45, 63 and 76, and the seventh is cut in
* its track. Power-down is entered at n = 50.25 after four decisions and released at 57.
* The entry at n = 87.5, mid-track, gives the input switches their largest voltage, because the
* bottoms' fall pushes the top plate about 0.5 V below vss while its input is at 1.1 V.
VTRK dtrk 0 PWL(
+ 0 0  {t0+3*tc} 0  {t0+3*tc+te} {vdd}  {t0+6*tc} {vdd}  {t0+6*tc+te} 0
+ {t0+16*tc} 0  {t0+16*tc+te} {vdd}  {t0+19*tc} {vdd}  {t0+19*tc+te} 0
+ {t0+29*tc} 0  {t0+29*tc+te} {vdd}  {t0+32*tc} {vdd}  {t0+32*tc+te} 0
+ {t0+42*tc} 0  {t0+42*tc+te} {vdd}  {t0+45*tc} {vdd}  {t0+45*tc+te} 0
+ {t0+60*tc} 0  {t0+60*tc+te} {vdd}  {t0+63*tc} {vdd}  {t0+63*tc+te} 0
+ {t0+73*tc} 0  {t0+73*tc+te} {vdd}  {t0+76*tc} {vdd}  {t0+76*tc+te} 0
+ {t0+86*tc} 0  {t0+86*tc+te} {vdd}  {t0+87.5*tc} {vdd}  {t0+87.5*tc+te} 0 )
VCAL dcal 0 PWL(
+ 0 0  {t0+31*tc} 0  {t0+31*tc+te} {vdd}  {t0+32*tc-tskew} {vdd}  {t0+32*tc+te-tskew} 0 )
VCLR dclr 0 PWL(
+ 0 {vdd}  {t0} {vdd}  {t0+te} 0  {t0+50.25*tc} 0  {t0+50.25*tc+te} {vdd}
+ {t0+57*tc} {vdd}  {t0+57*tc+te} 0  {t0+87.5*tc} 0  {t0+87.5*tc+te} {vdd} )
RTRK dtrk trk 50
RCAL dcal cal 50
RCLR dclr clr 50

* SAMPLER
XS inp inn topp topn trk cal clr vdd 0 sampler

* DAC, ONE CDAC A SIDE
XDP topp b8ap b8bp b7ap b7bp b6ap b6bp b5p b4p b3p b2p b1p b0p 0 cdac
XDN topn b8an b8bn b7an b7bn b6an b6bn b5n b4n b3n b2n b1n b0n 0 cdac

* BOTTOM PLATES
* MSB halves switched directly, not step-wise, because the faster edge is harder on the top plates
* C3 is driven as the other LSBs, with no trim tracking.
VB8AP db8ap 0 PWL(
+ 0 0  {t0+2*tc} 0  {t0+2*tc+te} {vref}  {t0+7*tc} {vref}
+ {t0+7*tc+te} 0  {t0+16*tc} 0  {t0+16*tc+te} {vref}  {t0+33*tc} {vref}
+ {t0+33*tc+te} 0  {t0+42*tc} 0  {t0+42*tc+te} {vref}  {t0+51.25*tc} {vref}
+ {t0+51.25*tc+te} 0  {t0+59*tc} 0  {t0+59*tc+te} {vref}  {t0+64*tc} {vref}
+ {t0+64*tc+te} 0  {t0+73*tc} 0  {t0+73*tc+te} {vref}  {t0+88.5*tc} {vref}
+ {t0+88.5*tc+te} 0
+ )
RB8AP db8ap b8ap 100
VB8BP db8bp 0 PWL(
+ 0 0  {t0+20*tc} 0  {t0+20*tc+te} {vref}  {t0+29*tc} {vref}
+ {t0+29*tc+te} 0  {t0+46*tc} 0  {t0+46*tc+te} {vref}  {t0+51.25*tc} {vref}
+ {t0+51.25*tc+te} 0  {t0+77*tc} 0  {t0+77*tc+te} {vref}  {t0+86*tc} {vref}
+ {t0+86*tc+te} 0
+ )
RB8BP db8bp b8bp 100
VB7AP db7ap 0 PWL(
+ 0 0  {t0+2*tc} 0  {t0+2*tc+te} {vref}  {t0+8*tc} {vref}
+ {t0+8*tc+te} 0  {t0+16*tc} 0  {t0+16*tc+te} {vref}  {t0+51.25*tc} {vref}
+ {t0+51.25*tc+te} 0  {t0+59*tc} 0  {t0+59*tc+te} {vref}  {t0+65*tc} {vref}
+ {t0+65*tc+te} 0  {t0+73*tc} 0  {t0+73*tc+te} {vref}  {t0+88.5*tc} {vref}
+ {t0+88.5*tc+te} 0
+ )
RB7AP db7ap b7ap 100
VB7BP db7bp 0 PWL(
+ 0 0  {t0+21*tc} 0  {t0+21*tc+te} {vref}  {t0+29*tc} {vref}
+ {t0+29*tc+te} 0  {t0+34*tc} 0  {t0+34*tc+te} {vref}  {t0+42*tc} {vref}
+ {t0+42*tc+te} 0  {t0+47*tc} 0  {t0+47*tc+te} {vref}  {t0+51.25*tc} {vref}
+ {t0+51.25*tc+te} 0  {t0+78*tc} 0  {t0+78*tc+te} {vref}  {t0+86*tc} {vref}
+ {t0+86*tc+te} 0
+ )
RB7BP db7bp b7bp 100
VB6AP db6ap 0 PWL(
+ 0 0  {t0+2*tc} 0  {t0+2*tc+te} {vref}  {t0+9*tc} {vref}
+ {t0+9*tc+te} 0  {t0+16*tc} 0  {t0+16*tc+te} {vref}  {t0+51.25*tc} {vref}
+ {t0+51.25*tc+te} 0  {t0+59*tc} 0  {t0+59*tc+te} {vref}  {t0+66*tc} {vref}
+ {t0+66*tc+te} 0  {t0+73*tc} 0  {t0+73*tc+te} {vref}  {t0+88.5*tc} {vref}
+ {t0+88.5*tc+te} 0
+ )
RB6AP db6ap b6ap 100
VB6BP db6bp 0 PWL(
+ 0 0  {t0+22*tc} 0  {t0+22*tc+te} {vref}  {t0+29*tc} {vref}
+ {t0+29*tc+te} 0  {t0+35*tc} 0  {t0+35*tc+te} {vref}  {t0+42*tc} {vref}
+ {t0+42*tc+te} 0  {t0+48*tc} 0  {t0+48*tc+te} {vref}  {t0+51.25*tc} {vref}
+ {t0+51.25*tc+te} 0  {t0+79*tc} 0  {t0+79*tc+te} {vref}  {t0+86*tc} {vref}
+ {t0+86*tc+te} 0
+ )
RB6BP db6bp b6bp 100
VB5P db5p 0 PWL(
+ 0 0  {t0+2*tc} 0  {t0+2*tc+te} {vref}  {t0+10*tc} {vref}
+ {t0+10*tc+te} 0  {t0+16*tc} 0  {t0+16*tc+te} {vref}  {t0+51.25*tc} {vref}
+ {t0+51.25*tc+te} 0  {t0+59*tc} 0  {t0+59*tc+te} {vref}  {t0+67*tc} {vref}
+ {t0+67*tc+te} 0  {t0+73*tc} 0  {t0+73*tc+te} {vref}  {t0+88.5*tc} {vref}
+ {t0+88.5*tc+te} 0
+ )
RB5P db5p b5p 100
VB4P db4p 0 PWL(
+ 0 0  {t0+2*tc} 0  {t0+2*tc+te} {vref}  {t0+11*tc} {vref}
+ {t0+11*tc+te} 0  {t0+16*tc} 0  {t0+16*tc+te} {vref}  {t0+51.25*tc} {vref}
+ {t0+51.25*tc+te} 0  {t0+59*tc} 0  {t0+59*tc+te} {vref}  {t0+68*tc} {vref}
+ {t0+68*tc+te} 0  {t0+73*tc} 0  {t0+73*tc+te} {vref}  {t0+88.5*tc} {vref}
+ {t0+88.5*tc+te} 0
+ )
RB4P db4p b4p 100
VB3P db3p 0 PWL(
+ 0 0  {t0+2*tc} 0  {t0+2*tc+te} {vref}  {t0+12*tc} {vref}
+ {t0+12*tc+te} 0  {t0+16*tc} 0  {t0+16*tc+te} {vref}  {t0+51.25*tc} {vref}
+ {t0+51.25*tc+te} 0  {t0+59*tc} 0  {t0+59*tc+te} {vref}  {t0+69*tc} {vref}
+ {t0+69*tc+te} 0  {t0+73*tc} 0  {t0+73*tc+te} {vref}  {t0+88.5*tc} {vref}
+ {t0+88.5*tc+te} 0
+ )
RB3P db3p b3p 100
VB2P db2p 0 PWL(
+ 0 0  {t0+2*tc} 0  {t0+2*tc+te} {vref}  {t0+13*tc} {vref}
+ {t0+13*tc+te} 0  {t0+16*tc} 0  {t0+16*tc+te} {vref}  {t0+51.25*tc} {vref}
+ {t0+51.25*tc+te} 0  {t0+59*tc} 0  {t0+59*tc+te} {vref}  {t0+70*tc} {vref}
+ {t0+70*tc+te} 0  {t0+73*tc} 0  {t0+73*tc+te} {vref}  {t0+88.5*tc} {vref}
+ {t0+88.5*tc+te} 0
+ )
RB2P db2p b2p 100
VB1P db1p 0 PWL(
+ 0 0  {t0+2*tc} 0  {t0+2*tc+te} {vref}  {t0+14*tc} {vref}
+ {t0+14*tc+te} 0  {t0+16*tc} 0  {t0+16*tc+te} {vref}  {t0+51.25*tc} {vref}
+ {t0+51.25*tc+te} 0  {t0+59*tc} 0  {t0+59*tc+te} {vref}  {t0+71*tc} {vref}
+ {t0+71*tc+te} 0  {t0+73*tc} 0  {t0+73*tc+te} {vref}  {t0+88.5*tc} {vref}
+ {t0+88.5*tc+te} 0
+ )
RB1P db1p b1p 100
VB0P db0p 0 PWL(
+ 0 0  {t0+2*tc} 0  {t0+2*tc+te} {vref}  {t0+15*tc} {vref}
+ {t0+15*tc+te} 0  {t0+16*tc} 0  {t0+16*tc+te} {vref}  {t0+51.25*tc} {vref}
+ {t0+51.25*tc+te} 0  {t0+59*tc} 0  {t0+59*tc+te} {vref}  {t0+72*tc} {vref}
+ {t0+72*tc+te} 0  {t0+73*tc} 0  {t0+73*tc+te} {vref}  {t0+88.5*tc} {vref}
+ {t0+88.5*tc+te} 0
+ )
RB0P db0p b0p 100
VB8AN db8an 0 PWL(
+ 0 0  {t0+2*tc} 0  {t0+2*tc+te} {vref}  {t0+20*tc} {vref}
+ {t0+20*tc+te} 0  {t0+29*tc} 0  {t0+29*tc+te} {vref}  {t0+46*tc} {vref}
+ {t0+46*tc+te} 0  {t0+59*tc} 0  {t0+59*tc+te} {vref}  {t0+77*tc} {vref}
+ {t0+77*tc+te} 0  {t0+86*tc} 0  {t0+86*tc+te} {vref}  {t0+88.5*tc} {vref}
+ {t0+88.5*tc+te} 0
+ )
RB8AN db8an b8an 100
VB8BN db8bn 0 PWL(
+ 0 0  {t0+7*tc} 0  {t0+7*tc+te} {vref}  {t0+16*tc} {vref}
+ {t0+16*tc+te} 0  {t0+33*tc} 0  {t0+33*tc+te} {vref}  {t0+42*tc} {vref}
+ {t0+42*tc+te} 0  {t0+64*tc} 0  {t0+64*tc+te} {vref}  {t0+73*tc} {vref}
+ {t0+73*tc+te} 0
+ )
RB8BN db8bn b8bn 100
VB7AN db7an 0 PWL(
+ 0 0  {t0+2*tc} 0  {t0+2*tc+te} {vref}  {t0+21*tc} {vref}
+ {t0+21*tc+te} 0  {t0+29*tc} 0  {t0+29*tc+te} {vref}  {t0+34*tc} {vref}
+ {t0+34*tc+te} 0  {t0+42*tc} 0  {t0+42*tc+te} {vref}  {t0+47*tc} {vref}
+ {t0+47*tc+te} 0  {t0+59*tc} 0  {t0+59*tc+te} {vref}  {t0+78*tc} {vref}
+ {t0+78*tc+te} 0  {t0+86*tc} 0  {t0+86*tc+te} {vref}  {t0+88.5*tc} {vref}
+ {t0+88.5*tc+te} 0
+ )
RB7AN db7an b7an 100
VB7BN db7bn 0 PWL(
+ 0 0  {t0+8*tc} 0  {t0+8*tc+te} {vref}  {t0+16*tc} {vref}
+ {t0+16*tc+te} 0  {t0+65*tc} 0  {t0+65*tc+te} {vref}  {t0+73*tc} {vref}
+ {t0+73*tc+te} 0
+ )
RB7BN db7bn b7bn 100
VB6AN db6an 0 PWL(
+ 0 0  {t0+2*tc} 0  {t0+2*tc+te} {vref}  {t0+22*tc} {vref}
+ {t0+22*tc+te} 0  {t0+29*tc} 0  {t0+29*tc+te} {vref}  {t0+35*tc} {vref}
+ {t0+35*tc+te} 0  {t0+42*tc} 0  {t0+42*tc+te} {vref}  {t0+48*tc} {vref}
+ {t0+48*tc+te} 0  {t0+59*tc} 0  {t0+59*tc+te} {vref}  {t0+79*tc} {vref}
+ {t0+79*tc+te} 0  {t0+86*tc} 0  {t0+86*tc+te} {vref}  {t0+88.5*tc} {vref}
+ {t0+88.5*tc+te} 0
+ )
RB6AN db6an b6an 100
VB6BN db6bn 0 PWL(
+ 0 0  {t0+9*tc} 0  {t0+9*tc+te} {vref}  {t0+16*tc} {vref}
+ {t0+16*tc+te} 0  {t0+66*tc} 0  {t0+66*tc+te} {vref}  {t0+73*tc} {vref}
+ {t0+73*tc+te} 0
+ )
RB6BN db6bn b6bn 100
VB5N db5n 0 PWL(
+ 0 0  {t0+2*tc} 0  {t0+2*tc+te} {vref}  {t0+23*tc} {vref}
+ {t0+23*tc+te} 0  {t0+29*tc} 0  {t0+29*tc+te} {vref}  {t0+36*tc} {vref}
+ {t0+36*tc+te} 0  {t0+42*tc} 0  {t0+42*tc+te} {vref}  {t0+49*tc} {vref}
+ {t0+49*tc+te} 0  {t0+59*tc} 0  {t0+59*tc+te} {vref}  {t0+80*tc} {vref}
+ {t0+80*tc+te} 0  {t0+86*tc} 0  {t0+86*tc+te} {vref}  {t0+88.5*tc} {vref}
+ {t0+88.5*tc+te} 0
+ )
RB5N db5n b5n 100
VB4N db4n 0 PWL(
+ 0 0  {t0+2*tc} 0  {t0+2*tc+te} {vref}  {t0+24*tc} {vref}
+ {t0+24*tc+te} 0  {t0+29*tc} 0  {t0+29*tc+te} {vref}  {t0+37*tc} {vref}
+ {t0+37*tc+te} 0  {t0+42*tc} 0  {t0+42*tc+te} {vref}  {t0+51.25*tc} {vref}
+ {t0+51.25*tc+te} 0  {t0+59*tc} 0  {t0+59*tc+te} {vref}  {t0+81*tc} {vref}
+ {t0+81*tc+te} 0  {t0+86*tc} 0  {t0+86*tc+te} {vref}  {t0+88.5*tc} {vref}
+ {t0+88.5*tc+te} 0
+ )
RB4N db4n b4n 100
VB3N db3n 0 PWL(
+ 0 0  {t0+2*tc} 0  {t0+2*tc+te} {vref}  {t0+25*tc} {vref}
+ {t0+25*tc+te} 0  {t0+29*tc} 0  {t0+29*tc+te} {vref}  {t0+38*tc} {vref}
+ {t0+38*tc+te} 0  {t0+42*tc} 0  {t0+42*tc+te} {vref}  {t0+51.25*tc} {vref}
+ {t0+51.25*tc+te} 0  {t0+59*tc} 0  {t0+59*tc+te} {vref}  {t0+82*tc} {vref}
+ {t0+82*tc+te} 0  {t0+86*tc} 0  {t0+86*tc+te} {vref}  {t0+88.5*tc} {vref}
+ {t0+88.5*tc+te} 0
+ )
RB3N db3n b3n 100
VB2N db2n 0 PWL(
+ 0 0  {t0+2*tc} 0  {t0+2*tc+te} {vref}  {t0+26*tc} {vref}
+ {t0+26*tc+te} 0  {t0+29*tc} 0  {t0+29*tc+te} {vref}  {t0+39*tc} {vref}
+ {t0+39*tc+te} 0  {t0+42*tc} 0  {t0+42*tc+te} {vref}  {t0+51.25*tc} {vref}
+ {t0+51.25*tc+te} 0  {t0+59*tc} 0  {t0+59*tc+te} {vref}  {t0+83*tc} {vref}
+ {t0+83*tc+te} 0  {t0+86*tc} 0  {t0+86*tc+te} {vref}  {t0+88.5*tc} {vref}
+ {t0+88.5*tc+te} 0
+ )
RB2N db2n b2n 100
VB1N db1n 0 PWL(
+ 0 0  {t0+2*tc} 0  {t0+2*tc+te} {vref}  {t0+27*tc} {vref}
+ {t0+27*tc+te} 0  {t0+29*tc} 0  {t0+29*tc+te} {vref}  {t0+40*tc} {vref}
+ {t0+40*tc+te} 0  {t0+42*tc} 0  {t0+42*tc+te} {vref}  {t0+51.25*tc} {vref}
+ {t0+51.25*tc+te} 0  {t0+59*tc} 0  {t0+59*tc+te} {vref}  {t0+84*tc} {vref}
+ {t0+84*tc+te} 0  {t0+86*tc} 0  {t0+86*tc+te} {vref}  {t0+88.5*tc} {vref}
+ {t0+88.5*tc+te} 0
+ )
RB1N db1n b1n 100
VB0N db0n 0 PWL(
+ 0 0  {t0+2*tc} 0  {t0+2*tc+te} {vref}  {t0+28*tc} {vref}
+ {t0+28*tc+te} 0  {t0+29*tc} 0  {t0+29*tc+te} {vref}  {t0+41*tc} {vref}
+ {t0+41*tc+te} 0  {t0+42*tc} 0  {t0+42*tc+te} {vref}  {t0+51.25*tc} {vref}
+ {t0+51.25*tc+te} 0  {t0+59*tc} 0  {t0+59*tc+te} {vref}  {t0+85*tc} {vref}
+ {t0+85*tc+te} 0  {t0+86*tc} 0  {t0+86*tc+te} {vref}  {t0+88.5*tc} {vref}
+ {t0+88.5*tc+te} 0
+ )
RB0N db0n b0n 100

* FIXTURES
* outside XS, so not in the stress figure
* Ron of one bootsw at 0.1, 0.6 and 1.1 V, and of the short at 0.6 V
* loaded by 10 kohm to 0.1 V below the input, about 10 uA
VREN dren 0 PWL(0 0 200n 0 201n {vdd} 661n {vdd} 662n 0)
RREN dren ren 50
VRI1 ri1 0 0.1
VRI2 ri2 0 0.6
VRI3 ri3 0 1.1
VRF1 rf1 0 0.0
VRF2 rf2 0 0.5
VRF3 rf3 0 1.0
XR1 ri1 ro1 ren vddf 0 bootsw
XR2 ri2 ro2 ren vddf 0 bootsw
XR3 ri3 ro3 ren vddf 0 bootsw
XR4 ri2 ro4 ren vddf 0 bootsw_s
RL1 ro1 rf1 10k
RL2 ro2 rf2 10k
RL3 ro3 rf3 10k
RL4 ro4 rf2 10k
* holding sampler, top plates on 0.6 V, inputs at the ends of the range
VHP hp 0 0.1
VHN hn 0 1.1
RCP hp cinp 1k
RCN hn cinn 1k
VCTP ctp 0 dc 0.6 ac 1
VCTN ctn 0 dc 0.6 ac 0
XSC cinp cinn ctp ctn 0 0 0 vddf 0 sampler

* every net of XS, since tools/stress.py stops on a missing one
.save v(inp) v(inn) v(topp) v(topn) v(trk) v(cal) v(clr) v(vdd) v(srcp) v(srcn) v(ro1) v(ro2) v(ro3)
+ v(ro4) i(vdd) i(vinp) i(vinn) i(vctp) i(vctn) v(dtrk)
+ v(xs.trkb) v(xs.calx) v(xs.clrb) v(xs.clrd) v(xs.enp) v(xs.ens)
+ v(xs.xnp.n1) v(xs.xns.n1) v(xs.xnx.n1)
+ v(xs.xbp.g) v(xs.xbp.xd.enb) v(xs.xbp.xd.cbn) v(xs.xbp.xd.cbp) v(xs.xbp.xd.x)
+ v(xs.xbp.xd.gl) v(xs.xbp.xd.cbm)
+ v(xs.xbn.g) v(xs.xbn.xd.enb) v(xs.xbn.xd.cbn) v(xs.xbn.xd.cbp) v(xs.xbn.xd.x)
+ v(xs.xbn.xd.gl) v(xs.xbn.xd.cbm)
+ v(xs.xbs.g) v(xs.xbs.xd.enb) v(xs.xbs.xd.cbn) v(xs.xbs.xd.cbp) v(xs.xbs.xd.x)
+ v(xs.xbs.xd.gl) v(xs.xbs.xd.cbm)

.control
let tc = 1/6.5e6
let t0 = 100e-9
let tstop = t0 + 91*tc
tran 1n $&tstop
* stress_ratio: tools/stress.py, from these waveforms
write stress.raw
listing e > stress_devices.txt

* POWER-DOWN CURRENT
* i_pd_na, i_pd_in_na: sampler supply and input sources over the last cycle before release
let ta = t0 + 56*tc
let tb = t0 + 57*tc
meas tran ipd avg i(vdd) from=$&ta to=$&tb > /dev/null
meas tran iinp avg i(vinp) from=$&ta to=$&tb > /dev/null
meas tran iinn avg i(vinn) from=$&ta to=$&tb > /dev/null
* p_uw: sampler supply power over conversions 5 and 6
let ta = t0 + 60*tc
let tb = t0 + 86*tc
meas tran iop avg i(vdd) from=$&ta to=$&tb > /dev/null

* SETTLING AND SAMPLING ERROR
* settle_mv: worst error of topp - topn at the five input conversions' sampling instants
* sample_err_mv: the same 5 ns later, with charge injection
let dif = v(topp) - v(topn) - v(srcp) + v(srcn)
let dtop = v(topp) - v(topn)
compose es values 0 0 0 0 0
compose eh values 0 0 0 0 0
let k = 0
foreach n 6 19 45 63 76
  let ta = t0 + $n*tc
  let tb = ta + 5e-9
  meas tran ee find dif at=$&ta > /dev/null
  meas tran eh5 find dif at=$&tb > /dev/null
  let es[k] = abs(ee)
  let eh[k] = abs(eh5)
  let k = k + 1
end
* cal_zero_mv: topp - topn 5 ns after the calibration's sampling instant
let ta = t0 + 32*tc + 5e-9
meas tran zcal find dtop at=$&ta > /dev/null

* RON
* at the end of a track, where the boosted gate has drooped most
meas tran vo1 find v(ro1) at=660e-9 > /dev/null
meas tran vo2 find v(ro2) at=660e-9 > /dev/null
meas tran vo3 find v(ro3) at=660e-9 > /dev/null
meas tran vo4 find v(ro4) at=660e-9 > /dev/null
let ron_lo_ohm = (0.1 - vo1)/((vo1 - 0.0)/10e3)
let ron_mid_ohm = (0.6 - vo2)/((vo2 - 0.5)/10e3)
let ron_hi_ohm = (1.1 - vo3)/((vo3 - 1.0)/10e3)
let ron_s_ohm = (0.6 - vo4)/((vo4 - 0.5)/10e3)

* FIGURES
let settle_mv = 1e3*vecmax(es)
let sample_err_mv = 1e3*vecmax(eh)
let cal_zero_mv = 1e3*zcal
let i_pd_na = -1e9*ipd
let i_pd_in_na = -1e9*(iinp + iinn)
let p_uw = -1e6*iop*v(vdd)[0]
echo "ron_lo_ohm = $&ron_lo_ohm"
echo "ron_mid_ohm = $&ron_mid_ohm"
echo "ron_hi_ohm = $&ron_hi_ohm"
echo "ron_s_ohm = $&ron_s_ohm"
echo "settle_mv = $&settle_mv"
echo "sample_err_mv = $&sample_err_mv"
echo "cal_zero_mv = $&cal_zero_mv"
echo "i_pd_na = $&i_pd_na"
echo "i_pd_in_na = $&i_pd_in_na"
echo "p_uw = $&p_uw"

* HOLDING SAMPLER
* i_hold_na: the larger leakage out of a held top plate
op
let i_hold_na = 1e9*max(abs(i(vctp)), abs(i(vctn)))
echo "i_hold_na = $&i_hold_na"
* cpar_topp_ff, cpar_topn_ff: the sampler's own capacitance at each top plate
ac lin 1 1meg 1meg
let cpar_topp_ff = 1e15*abs(imag(i(vctp)))/(2*pi*1e6)
echo "cpar_topp_ff = $&cpar_topp_ff"
alter vctp ac = 0
alter vctn ac = 1
ac lin 1 1meg 1meg
let cpar_topn_ff = 1e15*abs(imag(i(vctn)))/(2*pi*1e6)
echo "cpar_topn_ff = $&cpar_topn_ff"
.endc
.end
