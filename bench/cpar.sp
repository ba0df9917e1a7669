nowsar cpar bench: the top-plate parasitic Cpar and the dummy Cd that the gain asks for (design review R2)
* The converter's P side in its hold state (after the sampling instant): the sampler with trk, cal and
* clr at 0 and its inputs at 0.6 V through 1 kohm, the comparator in reset (clock low), one cdac with
* every bottom plate held by a bench source at its sampling state (A halves and C5..C0 at vref, B halves
* at 0; the bottom plates are AC ground). The N side is the same, so the P side alone is measured.
* A 1 A AC current into the top plate gives its whole capacitance, C = 1/(2 pi f |v|) at 1 MHz, where
* the off switches' resistance is negligible against the capacitors' 23 kohm. The arrays are the
* extracted layout (layout/dac_core.py): their units carry their own wiring, and the top plate's
* capacitance to vss inside the array (the dummy Cd, the spare unit, the sheet's wiring) is told apart
* from the units' by a second copy whose bottom plates all take 1 V AC: its floating top plate divides
* that to cunits / carr.
*   ctop_ff   the P top plate as in the converter
*   carr_ff   the same cdac alone
*   cu_ff     the array's mean unit: the capacitance between all bottom plates and the top plate, / 511
*   cd_ff     = carr - 511 cu: the top plate's capacitance to vss inside the array, as drawn
*   cpar_ff   = ctop - carr: the sampler's switches and the comparator's input (in reset)
*   cd_target_ff = 9 cu - cpar: what cd should be for an exact gain (architecture, section 1: the
*                  input is sampled on 511 Cu + Cd + Cpar - C3, 512 Cu when Cd + Cpar = 9 Cu)
*   gain_err_pct = (cd + cpar - 9 cu) / (512 cu) in %: the gain error that the dummy leaves; a
*                  positive error means the input is sampled on more than 512 Cu (codes spread
*                  away from 512), a negative one that it is sampled on less (codes drawn in)
* The comparator's input capacitance changes while it decides; its reset value is the one here.
.param fac = 1e6
.param twopi = 6.283185307179586

* ---- P side as in the converter
vdd vdd 0 {vdd}
vvr vr 0 {vref}
vcm cms 0 0.6
rinp cms inp 1k
rinn cms inn 1k
vlow lo 0 0
xcmp topp topn lo cmpo cmpn vdd vdd 0 comparator
xsmp inp inn topp topn lo lo lo vdd 0 sampler
xdac topp vr 0 vr 0 vr 0 vr vr vr vr vr vr 0 cdac
xdacn topn vr 0 vr 0 vr 0 vr vr vr vr vr vr 0 cdac
* DC paths for the floating top plates at the input common mode (1 Tohm: nothing at 1 MHz)
rbp topp cms 1e12
rbn topn cms 1e12
iac 0 topp dc 0 ac 1

* ---- the same cdac alone, every bottom plate on AC ground
xarr ta 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac
rba ta 0 1e12
iaca 0 ta dc 0 ac 1

* ---- and with every bottom plate on 1 V AC, its top plate floating
vbot vb 0 dc 0 ac 1
xdiv td vb vb vb vb vb vb vb vb vb vb vb vb 0 cdac
rbd td 0 1e12

.meas ac vtop find vm(topp) at={fac}
.meas ac varr find vm(ta) at={fac}
.meas ac vdiv find vm(td) at={fac}
.meas ac ctop_ff param='1e15/(twopi*fac*vtop)'
.meas ac carr_ff param='1e15/(twopi*fac*varr)'
.meas ac cu_ff param='carr_ff*vdiv/511'
.meas ac cpar_ff param='ctop_ff - carr_ff'
.meas ac cd_ff param='carr_ff - 511*cu_ff'
.meas ac cd_target_ff param='9*cu_ff - cpar_ff'
.meas ac gain_err_pct param='100*(cd_ff + cpar_ff - 9*cu_ff)/(512*cu_ff)'

.save vm(topp) vm(ta) vm(td)
.ac lin 3 {fac/2} {3*fac/2}
.control
set num_threads=1
run
echo "cpar: arrays extracted from their layout (capacitance), sampler and comparator schematic; comparator in reset"
quit
.endc
.end
