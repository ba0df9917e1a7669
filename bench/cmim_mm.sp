cmim_mm: one DAC unit capacitor's deviation from its nominal value, one mismatch sample a run
* The unit of netlist/cdac.sp: cap_cmim 3 x 3 um (about 14 fF). XCU carries the kit's per-instance
* mismatch draw; XCN is the same unit with mm_ok=0, so it gives the nominal value at this corner and
* temperature from the same model, and the ratio needs no constant typed in here.
* Measured by .ac: a 1 V AC source across each capacitor, C = |Im(I)| / (2 pi f). At 1 MHz the
* kit's 55 mohm series resistance moves the reading by 2e-8 relative, far below the 0.33% asked for.
* The row takes the sigma of unit_dev_pct over seeds 1..30.

VU u 0 dc 0 ac 1
VN n 0 dc 0 ac 1
XCU u 0 cap_cmim w=3u l=3u
XCN n 0 cap_cmim w=3u l=3u mm_ok=0

.control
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
