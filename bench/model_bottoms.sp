nowsar model_bottoms bench: each MSB half's bottom plate in the drawn array

vdd vdd 0 {vdd}

* ONE ARRAY COPY A HALF
* the half's bottom on 1 V AC, every other plate on AC ground through its own source
v8a_top h8a_top 0 0
vd8a h8a_b8a 0 dc 0 ac 1
v8a_b8b h8a_b8b 0 0
v8a_b7a h8a_b7a 0 0
v8a_b7b h8a_b7b 0 0
v8a_b6a h8a_b6a 0 0
v8a_b6b h8a_b6b 0 0
v8a_b5 h8a_b5 0 0
v8a_b4 h8a_b4 0 0
v8a_b3 h8a_b3 0 0
v8a_b2 h8a_b2 0 0
v8a_b1 h8a_b1 0 0
v8a_b0 h8a_b0 0 0
x8a h8a_top h8a_b8a h8a_b8b h8a_b7a h8a_b7b h8a_b6a h8a_b6b h8a_b5 h8a_b4 h8a_b3 h8a_b2 h8a_b1 h8a_b0 0 cdac
v8b_top h8b_top 0 0
v8b_b8a h8b_b8a 0 0
vd8b h8b_b8b 0 dc 0 ac 1
v8b_b7a h8b_b7a 0 0
v8b_b7b h8b_b7b 0 0
v8b_b6a h8b_b6a 0 0
v8b_b6b h8b_b6b 0 0
v8b_b5 h8b_b5 0 0
v8b_b4 h8b_b4 0 0
v8b_b3 h8b_b3 0 0
v8b_b2 h8b_b2 0 0
v8b_b1 h8b_b1 0 0
v8b_b0 h8b_b0 0 0
x8b h8b_top h8b_b8a h8b_b8b h8b_b7a h8b_b7b h8b_b6a h8b_b6b h8b_b5 h8b_b4 h8b_b3 h8b_b2 h8b_b1 h8b_b0 0 cdac
v7a_top h7a_top 0 0
v7a_b8a h7a_b8a 0 0
v7a_b8b h7a_b8b 0 0
vd7a h7a_b7a 0 dc 0 ac 1
v7a_b7b h7a_b7b 0 0
v7a_b6a h7a_b6a 0 0
v7a_b6b h7a_b6b 0 0
v7a_b5 h7a_b5 0 0
v7a_b4 h7a_b4 0 0
v7a_b3 h7a_b3 0 0
v7a_b2 h7a_b2 0 0
v7a_b1 h7a_b1 0 0
v7a_b0 h7a_b0 0 0
x7a h7a_top h7a_b8a h7a_b8b h7a_b7a h7a_b7b h7a_b6a h7a_b6b h7a_b5 h7a_b4 h7a_b3 h7a_b2 h7a_b1 h7a_b0 0 cdac
v7b_top h7b_top 0 0
v7b_b8a h7b_b8a 0 0
v7b_b8b h7b_b8b 0 0
v7b_b7a h7b_b7a 0 0
vd7b h7b_b7b 0 dc 0 ac 1
v7b_b6a h7b_b6a 0 0
v7b_b6b h7b_b6b 0 0
v7b_b5 h7b_b5 0 0
v7b_b4 h7b_b4 0 0
v7b_b3 h7b_b3 0 0
v7b_b2 h7b_b2 0 0
v7b_b1 h7b_b1 0 0
v7b_b0 h7b_b0 0 0
x7b h7b_top h7b_b8a h7b_b8b h7b_b7a h7b_b7b h7b_b6a h7b_b6b h7b_b5 h7b_b4 h7b_b3 h7b_b2 h7b_b1 h7b_b0 0 cdac
v6a_top h6a_top 0 0
v6a_b8a h6a_b8a 0 0
v6a_b8b h6a_b8b 0 0
v6a_b7a h6a_b7a 0 0
v6a_b7b h6a_b7b 0 0
vd6a h6a_b6a 0 dc 0 ac 1
v6a_b6b h6a_b6b 0 0
v6a_b5 h6a_b5 0 0
v6a_b4 h6a_b4 0 0
v6a_b3 h6a_b3 0 0
v6a_b2 h6a_b2 0 0
v6a_b1 h6a_b1 0 0
v6a_b0 h6a_b0 0 0
x6a h6a_top h6a_b8a h6a_b8b h6a_b7a h6a_b7b h6a_b6a h6a_b6b h6a_b5 h6a_b4 h6a_b3 h6a_b2 h6a_b1 h6a_b0 0 cdac
v6b_top h6b_top 0 0
v6b_b8a h6b_b8a 0 0
v6b_b8b h6b_b8b 0 0
v6b_b7a h6b_b7a 0 0
v6b_b7b h6b_b7b 0 0
v6b_b6a h6b_b6a 0 0
vd6b h6b_b6b 0 dc 0 ac 1
v6b_b5 h6b_b5 0 0
v6b_b4 h6b_b4 0 0
v6b_b3 h6b_b3 0 0
v6b_b2 h6b_b2 0 0
v6b_b1 h6b_b1 0 0
v6b_b0 h6b_b0 0 0
x6b h6b_top h6b_b8a h6b_b8b h6b_b7a h6b_b7b h6b_b6a h6b_b6b h6b_b5 h6b_b4 h6b_b3 h6b_b2 h6b_b1 h6b_b0 0 cdac

.ac lin 1 1meg 1meg
.control
set num_threads=1
run
* C = |Im(I)| / (2 pi f): the bottom's whole capacitance, its share to the top, and to each other half
let w = 2*pi*1e6
let c_8a_self_ff = 1e15*abs(imag(i(vd8a)))/w
echo "c_8a_self_ff = $&c_8a_self_ff"
let c_8a_top_ff = 1e15*abs(imag(i(v8a_top)))/w
echo "c_8a_top_ff = $&c_8a_top_ff"
let c_8a_8b_ff = 1e15*abs(imag(i(v8a_b8b)))/w
echo "c_8a_8b_ff = $&c_8a_8b_ff"
let c_8a_7a_ff = 1e15*abs(imag(i(v8a_b7a)))/w
echo "c_8a_7a_ff = $&c_8a_7a_ff"
let c_8a_7b_ff = 1e15*abs(imag(i(v8a_b7b)))/w
echo "c_8a_7b_ff = $&c_8a_7b_ff"
let c_8a_6a_ff = 1e15*abs(imag(i(v8a_b6a)))/w
echo "c_8a_6a_ff = $&c_8a_6a_ff"
let c_8a_6b_ff = 1e15*abs(imag(i(v8a_b6b)))/w
echo "c_8a_6b_ff = $&c_8a_6b_ff"
let c_8b_self_ff = 1e15*abs(imag(i(vd8b)))/w
echo "c_8b_self_ff = $&c_8b_self_ff"
let c_8b_top_ff = 1e15*abs(imag(i(v8b_top)))/w
echo "c_8b_top_ff = $&c_8b_top_ff"
let c_8b_8a_ff = 1e15*abs(imag(i(v8b_b8a)))/w
echo "c_8b_8a_ff = $&c_8b_8a_ff"
let c_8b_7a_ff = 1e15*abs(imag(i(v8b_b7a)))/w
echo "c_8b_7a_ff = $&c_8b_7a_ff"
let c_8b_7b_ff = 1e15*abs(imag(i(v8b_b7b)))/w
echo "c_8b_7b_ff = $&c_8b_7b_ff"
let c_8b_6a_ff = 1e15*abs(imag(i(v8b_b6a)))/w
echo "c_8b_6a_ff = $&c_8b_6a_ff"
let c_8b_6b_ff = 1e15*abs(imag(i(v8b_b6b)))/w
echo "c_8b_6b_ff = $&c_8b_6b_ff"
let c_7a_self_ff = 1e15*abs(imag(i(vd7a)))/w
echo "c_7a_self_ff = $&c_7a_self_ff"
let c_7a_top_ff = 1e15*abs(imag(i(v7a_top)))/w
echo "c_7a_top_ff = $&c_7a_top_ff"
let c_7a_8a_ff = 1e15*abs(imag(i(v7a_b8a)))/w
echo "c_7a_8a_ff = $&c_7a_8a_ff"
let c_7a_8b_ff = 1e15*abs(imag(i(v7a_b8b)))/w
echo "c_7a_8b_ff = $&c_7a_8b_ff"
let c_7a_7b_ff = 1e15*abs(imag(i(v7a_b7b)))/w
echo "c_7a_7b_ff = $&c_7a_7b_ff"
let c_7a_6a_ff = 1e15*abs(imag(i(v7a_b6a)))/w
echo "c_7a_6a_ff = $&c_7a_6a_ff"
let c_7a_6b_ff = 1e15*abs(imag(i(v7a_b6b)))/w
echo "c_7a_6b_ff = $&c_7a_6b_ff"
let c_7b_self_ff = 1e15*abs(imag(i(vd7b)))/w
echo "c_7b_self_ff = $&c_7b_self_ff"
let c_7b_top_ff = 1e15*abs(imag(i(v7b_top)))/w
echo "c_7b_top_ff = $&c_7b_top_ff"
let c_7b_8a_ff = 1e15*abs(imag(i(v7b_b8a)))/w
echo "c_7b_8a_ff = $&c_7b_8a_ff"
let c_7b_8b_ff = 1e15*abs(imag(i(v7b_b8b)))/w
echo "c_7b_8b_ff = $&c_7b_8b_ff"
let c_7b_7a_ff = 1e15*abs(imag(i(v7b_b7a)))/w
echo "c_7b_7a_ff = $&c_7b_7a_ff"
let c_7b_6a_ff = 1e15*abs(imag(i(v7b_b6a)))/w
echo "c_7b_6a_ff = $&c_7b_6a_ff"
let c_7b_6b_ff = 1e15*abs(imag(i(v7b_b6b)))/w
echo "c_7b_6b_ff = $&c_7b_6b_ff"
let c_6a_self_ff = 1e15*abs(imag(i(vd6a)))/w
echo "c_6a_self_ff = $&c_6a_self_ff"
let c_6a_top_ff = 1e15*abs(imag(i(v6a_top)))/w
echo "c_6a_top_ff = $&c_6a_top_ff"
let c_6a_8a_ff = 1e15*abs(imag(i(v6a_b8a)))/w
echo "c_6a_8a_ff = $&c_6a_8a_ff"
let c_6a_8b_ff = 1e15*abs(imag(i(v6a_b8b)))/w
echo "c_6a_8b_ff = $&c_6a_8b_ff"
let c_6a_7a_ff = 1e15*abs(imag(i(v6a_b7a)))/w
echo "c_6a_7a_ff = $&c_6a_7a_ff"
let c_6a_7b_ff = 1e15*abs(imag(i(v6a_b7b)))/w
echo "c_6a_7b_ff = $&c_6a_7b_ff"
let c_6a_6b_ff = 1e15*abs(imag(i(v6a_b6b)))/w
echo "c_6a_6b_ff = $&c_6a_6b_ff"
let c_6b_self_ff = 1e15*abs(imag(i(vd6b)))/w
echo "c_6b_self_ff = $&c_6b_self_ff"
let c_6b_top_ff = 1e15*abs(imag(i(v6b_top)))/w
echo "c_6b_top_ff = $&c_6b_top_ff"
let c_6b_8a_ff = 1e15*abs(imag(i(v6b_b8a)))/w
echo "c_6b_8a_ff = $&c_6b_8a_ff"
let c_6b_8b_ff = 1e15*abs(imag(i(v6b_b8b)))/w
echo "c_6b_8b_ff = $&c_6b_8b_ff"
let c_6b_7a_ff = 1e15*abs(imag(i(v6b_b7a)))/w
echo "c_6b_7a_ff = $&c_6b_7a_ff"
let c_6b_7b_ff = 1e15*abs(imag(i(v6b_b7b)))/w
echo "c_6b_7b_ff = $&c_6b_7b_ff"
let c_6b_6a_ff = 1e15*abs(imag(i(v6b_b6a)))/w
echo "c_6b_6a_ff = $&c_6b_6a_ff"
quit
.endc
.end
