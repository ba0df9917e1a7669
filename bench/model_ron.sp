nowsar model_ron bench: input switch Ron across the tracked range

* ENABLE
* one 461 ns track from 200 ns, through 50 ohm
ven ens 0 pwl(0 0 200n 0 201n {vdd} 661n {vdd} 662n 0)
ren ens en 50
vdd vdd 0 {vdd}

* ONE SWITCH A LEVEL, 0.1 TO 1.1 V
* loaded by 10 kohm to 0.1 V below its input, about 10 uA
.subckt ronat in out en vdd vss params: v=0.6
vin in vss {v}
vld ld vss {v - 0.1}
xsw in out en vdd vss bootsw
rld out ld 10k
.ends ronat
x01 i01 o01 en vdd 0 ronat v=0.1
x02 i02 o02 en vdd 0 ronat v=0.2
x03 i03 o03 en vdd 0 ronat v=0.3
x04 i04 o04 en vdd 0 ronat v=0.4
x05 i05 o05 en vdd 0 ronat v=0.5
x06 i06 o06 en vdd 0 ronat v=0.6
x07 i07 o07 en vdd 0 ronat v=0.7
x08 i08 o08 en vdd 0 ronat v=0.8
x09 i09 o09 en vdd 0 ronat v=0.9
x10 i10 o10 en vdd 0 ronat v=1.0
x11 i11 o11 en vdd 0 ronat v=1.1

.save v(i01) v(o01) v(i02) v(o02) v(i03) v(o03) v(i04) v(o04) v(i05) v(o05) v(i06) v(o06)
+ v(i07) v(o07) v(i08) v(o08) v(i09) v(o09) v(i10) v(o10) v(i11) v(o11)
.tran 1n 700n
.control
set num_threads=1
run
* Read at the end of the track, where the boosted gate has drooped most, and divide after the run,
* because a B source would divide by zero before en rises (design note 44).
meas tran vi01 find v(i01) at=660n
meas tran vo01 find v(o01) at=660n
let ron_01 = (vi01 - vo01)/((vo01 - vi01 + 0.1)/10e3)
echo "ron_01 = $&ron_01"
meas tran vi02 find v(i02) at=660n
meas tran vo02 find v(o02) at=660n
let ron_02 = (vi02 - vo02)/((vo02 - vi02 + 0.1)/10e3)
echo "ron_02 = $&ron_02"
meas tran vi03 find v(i03) at=660n
meas tran vo03 find v(o03) at=660n
let ron_03 = (vi03 - vo03)/((vo03 - vi03 + 0.1)/10e3)
echo "ron_03 = $&ron_03"
meas tran vi04 find v(i04) at=660n
meas tran vo04 find v(o04) at=660n
let ron_04 = (vi04 - vo04)/((vo04 - vi04 + 0.1)/10e3)
echo "ron_04 = $&ron_04"
meas tran vi05 find v(i05) at=660n
meas tran vo05 find v(o05) at=660n
let ron_05 = (vi05 - vo05)/((vo05 - vi05 + 0.1)/10e3)
echo "ron_05 = $&ron_05"
meas tran vi06 find v(i06) at=660n
meas tran vo06 find v(o06) at=660n
let ron_06 = (vi06 - vo06)/((vo06 - vi06 + 0.1)/10e3)
echo "ron_06 = $&ron_06"
meas tran vi07 find v(i07) at=660n
meas tran vo07 find v(o07) at=660n
let ron_07 = (vi07 - vo07)/((vo07 - vi07 + 0.1)/10e3)
echo "ron_07 = $&ron_07"
meas tran vi08 find v(i08) at=660n
meas tran vo08 find v(o08) at=660n
let ron_08 = (vi08 - vo08)/((vo08 - vi08 + 0.1)/10e3)
echo "ron_08 = $&ron_08"
meas tran vi09 find v(i09) at=660n
meas tran vo09 find v(o09) at=660n
let ron_09 = (vi09 - vo09)/((vo09 - vi09 + 0.1)/10e3)
echo "ron_09 = $&ron_09"
meas tran vi10 find v(i10) at=660n
meas tran vo10 find v(o10) at=660n
let ron_10 = (vi10 - vo10)/((vo10 - vi10 + 0.1)/10e3)
echo "ron_10 = $&ron_10"
meas tran vi11 find v(i11) at=660n
meas tran vo11 find v(o11) at=660n
let ron_11 = (vi11 - vo11)/((vo11 - vi11 + 0.1)/10e3)
echo "ron_11 = $&ron_11"
quit
.endc
.end
