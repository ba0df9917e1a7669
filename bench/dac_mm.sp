dac_mm: midscale DNL of one side's DAC from its capacitors' mismatch, one mismatch sample a run
*
* The switching (architecture, section 1) moves the residue toward zero at every decision, by the
* weight of the group set there, whichever way the decision went: C8..C6 by moving one half down on
* one side and the other half up on the other side, C5..C0 by moving the higher side down. With
* weights W9..W1 = C8..C0 (in capacitance; the gain 1/Ctot is common to all and drops out of DNL):
*   transition 511 -> 512 is the first decision itself: vin = 0, whatever the capacitors;
*   transition 512 -> 513 is the last decision after b9 = 1, b8..b1 = 0: vin ~ C8 - (C7 + ... + C0);
* so code 512 (and, mirrored, code 511) is C8 - (C7 + ... + C0) wide, one LSB when ideal. The mean
* code width, end point to end point (codes 1..1022 span 2 (C8 + ... + C0)), is
*   Clsb = (C8 + C7 + ... + C0) / 511,
* and the midscale DNL is
*   dnl_mid_lsb = (C8 - (C7 + ... + C0)) / Clsb - 1.
* In the differential converter each unit of either side enters this sum exactly once (P's A half of
* C8 with N's B half, N's lower groups), so the one-side expression has the sigma of the converter's.
* The dummy Cd, the trim group's tracking and the top-plate parasitic change only the gain.
*
* Measurement (.ac, 1 MHz): the top plate is driven with 1 V AC; every bottom-plate group sits on its
* own 0 V source, whose current is j w C of that group alone (the top plate's capacitance to vss,
* Cd and wire load, returns through vss and is not counted). C8 = C8a + C8b and so on.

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
