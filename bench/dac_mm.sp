dac_mm bench: midscale DNL of one DAC side from its capacitors' mismatch

* ARRAY
* Each unit of either side enters the midscale DNL once, so one side has the converter's sigma.
* 1 V AC on the top plate, and each group's 0 V source carries that group's current alone
VT top 0 dc 0 ac 1
V8A b8a 0 0
V8B b8b 0 0
V7A b7a 0 0
V7B b7b 0 0
V6A b6a 0 0
V6B b6b 0 0
V5 b5 0 0
V4 b4 0 0
V3 b3 0 0
V2 b2 0 0
V1 b1 0 0
V0 b0 0 0
XDAC top b8a b8b b7a b7b b6a b6b b5 b4 b3 b2 b1 b0 0 cdac

.control
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let c8 = (abs(imag(i(v8a))) + abs(imag(i(v8b))))/w
let c7 = (abs(imag(i(v7a))) + abs(imag(i(v7b))))/w
let c6 = (abs(imag(i(v6a))) + abs(imag(i(v6b))))/w
let c5 = abs(imag(i(v5)))/w
let c4 = abs(imag(i(v4)))/w
let c3 = abs(imag(i(v3)))/w
let c2 = abs(imag(i(v2)))/w
let c1 = abs(imag(i(v1)))/w
let c0 = abs(imag(i(v0)))/w
* dnl_mid_lsb: code 512's width, C8 - (C7 + ... + C0), over the mean code width, less 1
let clow = c7 + c6 + c5 + c4 + c3 + c2 + c1 + c0
let clsb = (c8 + clow)/511
let dnl = (c8 - clow)/clsb - 1
let clsb_ff = clsb*1e15
let c0_lsb = c0/clsb
let c8_lsb = c8/clsb
echo "clsb_ff = $&clsb_ff"
echo "c0_lsb = $&c0_lsb"
echo "c8_lsb = $&c8_lsb"
echo "dnl_mid_lsb = $&dnl"
.endc
.end
