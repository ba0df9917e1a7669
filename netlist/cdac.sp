* cdac: one side of the differential capacitive DAC, top-plate sampled.
* C8..C0 = 256..1 Cu; the three MSBs are split into halves A and B (128, 64, 32 Cu each), so that a
* decision moves one side's A half down and the other side's B half up and the common mode stays put
* (architecture, section 1). C3 (8 Cu) is the gain-trim group driven by trimdrv. Cd is the dummy to vss.
* Every unit is its own cap_cmim instance, top plate (PLUS) on the shared top node; groups are a binary
* tree of subcircuits, never m=.
* Unit: cap_cmim 3 x 3 um, 13.98 fF at cap_typ (bench cpar, cu_ff). Its kit mismatch, 1 %/sqrt(9 um^2)
* = 0.33 %, gives 3 sigma of the midscale DNL = 3*sqrt(511)*0.33 % = 0.23 LSB against 0.5
* ("Low-power analog-to-digital conversion", section 6.3.8). Ctot = 512 Cu + Cpar = about 7 pF per
* side, so kT/C is 0.04 mV rms at 85 C (section 6.3.7 of the same text).
* Cd = 9 Cu - Cpar sets the gain exactly (design review R2); cdw/cdl size it. Bench cpar at tt on the
* schematic: Cu = 13.98 fF, Cpar = 41.8 fF (wire estimate, sampler, comparator in reset), so Cd = 84.0 fF:
* a cap_cmim of 8.03 x 8.03 um gives 84.0 fF (README, "Top-plate parasitic").
* Estimated wire loads until the array is drawn: ctw on the top plate (long top-plate bus over the
* array, about 25 fF against the substrate) and 0.05 fF a unit on each bottom-plate net.
.subckt cdac top b8a b8b b7a b7b b6a b6b b5 b4 b3 b2 b1 b0 vss cdw=8.03u cdl=8.03u ctw=25f
x8a top b8a cu128
x8b top b8b cu128
x7a top b7a cu64
x7b top b7b cu64
x6a top b6a cu32
x6b top b6b cu32
x5 top b5 cu32
x4 top b4 cu16
x3 top b3 cu8
x2 top b2 cu4
x1 top b1 cu2
x0 top b0 cu1
* dummy: one cap_cmim sized to 9 Cu - Cpar, bottom plate on vss
xd top vss cap_cmim w={cdw} l={cdl}
* estimated wire loads (not devices: they stand for metal until extraction)
cwt top vss {ctw}
cw8a b8a vss 6.4f
cw8b b8b vss 6.4f
cw7a b7a vss 3.2f
cw7b b7b vss 3.2f
cw6a b6a vss 1.6f
cw6b b6b vss 1.6f
cw5 b5 vss 1.6f
cw4 b4 vss 0.8f
cw3 b3 vss 0.4f
cw2 b2 vss 0.2f
cw1 b1 vss 0.1f
cw0 b0 vss 0.05f
.ends cdac

* the unit and its binary tree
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
