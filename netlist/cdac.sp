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
* Cd = 9 Cu - Cpar sets the gain exactly (design review R2). Bench cpar at tt on the extracted array:
* the mean unit with its wiring 14.58 fF; inside the array the top plate carries 114.4 fF to vss (Cd,
* the spare unit and 52 fF of wiring); the sampler and the comparator in reset add 16.8 fF; so Cd is
* 5.61 x 5.61 um, with layout/dac_core.py's CD_W and CD_L (README, "Top-plate parasitic").
* Drawn by layout/dac_core.py (common centroid, 32 x 16 sites and a ring of dummies); every bench
* simulates the extracted layout, so this schematic holds devices only (the wire loads that stood for
* the metal before the array was drawn are gone). The site left over in the 32 x 16 grid holds a
* spare unit to vss (xs), mirrored with C0; it adds to Cd.
.subckt cdac top b8a b8b b7a b7b b6a b6b b5 b4 b3 b2 b1 b0 vss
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
* dummy: one cap_cmim sized to 9 Cu - Cpar, less the spare unit, bottom plate on vss
xd top vss cap_cmim w=5.61u l=5.61u
xs top vss cu1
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
