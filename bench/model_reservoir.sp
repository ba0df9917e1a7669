nowsar model_reservoir bench: the reservoirs' admittance, for the segments behind the wake drivers

vdd vdd 0 {vdd}
vvr vref 0 {vref}

* RESERVOIRS, AWAKE
* each node on 1 V AC about its wake level
vr1 r1a 0 dc {vref/3} ac 1
vr2x r2a 0 dc {2*vref/3}
xra r1a r2a vdd vdd vref vdd 0 reservoir
vr1x r1b 0 dc {vref/3}
vr2 r2b 0 dc {2*vref/3} ac 1
xrb r1b r2b vdd vdd vref vdd 0 reservoir

* 10 kHz gives the whole capacitance, and 10 MHz, near the wake drivers' corner, their resistance
.ac dec 1 10k 10meg
.control
set num_threads=1
run
* Y = -I / 1 V; C = Im(Y) / w and G = Re(Y) at each frequency
let w = 2*pi*frequency
let y1 = -i(vr1)
let y2 = -i(vr2)
let cap1 = 1e15*imag(y1)/w
let cap2 = 1e15*imag(y2)/w
let con1 = 1e6*real(y1)
let con2 = 1e6*real(y2)
let c_r1_low_ff = cap1[0]
let c_r1_high_ff = cap1[3]
let g_r1_high_us = con1[3]
let c_r2_low_ff = cap2[0]
let c_r2_high_ff = cap2[3]
let g_r2_high_us = con2[3]
let f_high = frequency[3]
echo "c_r1_low_ff = $&c_r1_low_ff"
echo "c_r1_high_ff = $&c_r1_high_ff"
echo "g_r1_high_us = $&g_r1_high_us"
echo "c_r2_low_ff = $&c_r2_low_ff"
echo "c_r2_high_ff = $&c_r2_high_ff"
echo "g_r2_high_us = $&g_r2_high_us"
echo "f_high_hz = $&f_high"
quit
.endc
.end
