* PACER
* The step stays under about pp/18 while w is above about 0.01 (design notes 38 and 40).

* 1 at x = 0.5, 0 outside 0.25 to 0.75
.func pace_band(x) {max(0, 1 - 16*(x - 0.5)*(x - 0.5))}

.subckt pace w params: pp=2n
bsin s 0 v = v(w) * sin(6.283185307*time/{pp})
csin s 0 1p
bcos c 0 v = v(w) * cos(6.283185307*time/{pp})
ccos c 0 1p
.ends pace
