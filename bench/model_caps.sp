nowsar model_caps bench: the drawn array's groups and top plate, and the reservoirs

vdd vdd 0 {vdd}
vvr vref 0 {vref}

* EACH GROUP, ONE ARRAY COPY
* group on 1 V AC, the other plates on AC ground
vt8a t8a 0 0
vt8b t8b 0 0
vt7a t7a 0 0
vt7b t7b 0 0
vt6a t6a 0 0
vt6b t6b 0 0
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
v8a b8a 0 dc 0 ac 1
v8b b8b 0 dc 0 ac 1
v7a b7a 0 dc 0 ac 1
v7b b7b 0 dc 0 ac 1
v6a b6a 0 dc 0 ac 1
v6b b6b 0 dc 0 ac 1
v5 b5 0 dc 0 ac 1
v4 b4 0 dc 0 ac 1
v3 b3 0 dc 0 ac 1
v2 b2 0 dc 0 ac 1
v1 b1 0 dc 0 ac 1
v0 b0 0 dc 0 ac 1
x8a t8a b8a 0 0 0 0 0 0 0 0 0 0 0 0 cdac
x8b t8b 0 b8b 0 0 0 0 0 0 0 0 0 0 0 cdac
x7a t7a 0 0 b7a 0 0 0 0 0 0 0 0 0 0 cdac
x7b t7b 0 0 0 b7b 0 0 0 0 0 0 0 0 0 cdac
x6a t6a 0 0 0 0 b6a 0 0 0 0 0 0 0 0 cdac
x6b t6b 0 0 0 0 0 b6b 0 0 0 0 0 0 0 cdac
x5 t5 0 0 0 0 0 0 b5 0 0 0 0 0 0 cdac
x4 t4 0 0 0 0 0 0 0 b4 0 0 0 0 0 cdac
x3 t3 0 0 0 0 0 0 0 0 b3 0 0 0 0 cdac
x2 t2 0 0 0 0 0 0 0 0 0 b2 0 0 0 cdac
x1 t1 0 0 0 0 0 0 0 0 0 0 b1 0 0 cdac
x0 t0 0 0 0 0 0 0 0 0 0 0 0 b0 0 cdac

* WHOLE TOP PLATE
vtop top 0 dc 0 ac 1
xtop top 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac

* RESERVOIRS, AWAKE
* each node on 1 V AC about its wake level
vr1 r1a 0 dc {vref/3} ac 1
vr2x r2a 0 dc {2*vref/3}
xra r1a r2a vdd vdd vref vdd 0 reservoir
vr1x r1b 0 dc {vref/3}
vr2 r2b 0 dc {2*vref/3} ac 1
xrb r1b r2b vdd vdd vref vdd 0 reservoir

.ac lin 1 1meg 1meg
.control
set num_threads=1
run
* C = |Im(I)| / (2 pi f)
let w = 2*pi*1e6
let c_8a_ff = 1e15*abs(imag(i(vt8a)))/w
let c_8b_ff = 1e15*abs(imag(i(vt8b)))/w
let c_7a_ff = 1e15*abs(imag(i(vt7a)))/w
let c_7b_ff = 1e15*abs(imag(i(vt7b)))/w
let c_6a_ff = 1e15*abs(imag(i(vt6a)))/w
let c_6b_ff = 1e15*abs(imag(i(vt6b)))/w
let c_5_ff = 1e15*abs(imag(i(vt5)))/w
let c_4_ff = 1e15*abs(imag(i(vt4)))/w
let c_3_ff = 1e15*abs(imag(i(vt3)))/w
let c_2_ff = 1e15*abs(imag(i(vt2)))/w
let c_1_ff = 1e15*abs(imag(i(vt1)))/w
let c_0_ff = 1e15*abs(imag(i(vt0)))/w
* c_top_ff less the groups: the dummy and the array's wiring
let c_top_ff = 1e15*abs(imag(i(vtop)))/w
let c_r1_ff = 1e15*abs(imag(i(vr1)))/w
let c_r2_ff = 1e15*abs(imag(i(vr2)))/w
echo "c_8a_ff = $&c_8a_ff"
echo "c_8b_ff = $&c_8b_ff"
echo "c_7a_ff = $&c_7a_ff"
echo "c_7b_ff = $&c_7b_ff"
echo "c_6a_ff = $&c_6a_ff"
echo "c_6b_ff = $&c_6b_ff"
echo "c_5_ff = $&c_5_ff"
echo "c_4_ff = $&c_4_ff"
echo "c_3_ff = $&c_3_ff"
echo "c_2_ff = $&c_2_ff"
echo "c_1_ff = $&c_1_ff"
echo "c_0_ff = $&c_0_ff"
echo "c_top_ff = $&c_top_ff"
echo "c_r1_ff = $&c_r1_ff"
echo "c_r2_ff = $&c_r2_ff"
quit
.endc
.end
