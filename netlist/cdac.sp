* One side of the differential DAC, top-plate sampled
.subckt cdac top b8a b8b b7a b7b b6a b6b b5 b4 b3 b2 b1 b0 vss
* Devices only: every bench simulates this array as drawn and extracted (layout/dac_core.py).

* MSB HALVES
* one side's A half and the other's B half move together
x8a top b8a cu128
x8b top b8b cu128
x7a top b7a cu64
x7b top b7b cu64
x6a top b6a cu32
x6b top b6b cu32

* LSB GROUPS
* C3 is the gain-trim group, driven by trimdrv
x5 top b5 cu32
x4 top b4 cu16
x3 top b3 cu8
x2 top b2 cu4
x1 top b1 cu2
x0 top b0 cu1

* DUMMY AND SPARE
* 5.61 um: Cd, spare and 52 fF of wiring make 114.4 fF = 9 Cu - Cpar at tt
* (bench cpar on the extracted array), as CD_W, CD_L in layout/dac_core.py
xd top vss cap_cmim w=5.61u l=5.61u
* C0's mirror, the grid's 512th site
xs top vss cu1
.ends cdac

* UNIT AND BINARY TREE
* One cap_cmim instance a unit, never m=, so every unit draws its own mismatch.
* 3 x 3 um, 13.98 fF: 0.33 % sigma, midscale DNL 0.23 LSB at 3 sigma
* ("Low-power analog-to-digital conversion", section 6.3.8)
* 7 pF a side: kT/C 0.04 mV rms at 85 C (same text, section 6.3.7)
.subckt cu1 t b
xc t b cap_cmim w=3u l=3u
.ends cu1
.subckt cu2 t b
xa t b cu1
xb t b cu1
.ends cu2
.subckt cu4 t b
xa t b cu2
xb t b cu2
.ends cu4
.subckt cu8 t b
xa t b cu4
xb t b cu4
.ends cu8
.subckt cu16 t b
xa t b cu8
xb t b cu8
.ends cu16
.subckt cu32 t b
xa t b cu16
xb t b cu16
.ends cu32
.subckt cu64 t b
xa t b cu32
xb t b cu32
.ends cu64
.subckt cu128 t b
xa t b cu64
xb t b cu64
.ends cu128
