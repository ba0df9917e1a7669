cmim_mm bench: one DAC unit capacitor against its nominal value

* UNIT CAPACITORS
* 3 x 3 um, the unit of netlist/cdac.sp
* XCN has no mismatch draw (mm_ok=0), so it reads the nominal value at this corner.
VU u 0 dc 0 ac 1
VN n 0 dc 0 ac 1
XCU u 0 cap_cmim w=3u l=3u
XCN n 0 cap_cmim w=3u l=3u mm_ok=0

.control
* C = |Im(I)| / (2 pi f) with 1 V AC across each
ac lin 1 1meg 1meg
let cu = abs(imag(i(vu)))/(2*pi*1e6)
let cn = abs(imag(i(vn)))/(2*pi*1e6)
let dev = 100*(cu - cn)/cn
let cuf = cu*1e15
let cnf = cn*1e15
echo "unit_c_ff = $&cuf"
echo "unit_nom_ff = $&cnf"
echo "unit_dev_pct = $&dev"
.endc
.end
