nowsar cpar bench: top-plate parasitic and the dummy it asks for
.param fac = 1e6
.param twopi = 6.283185307179586

* P SIDE AS IN THE CONVERTER
* hold state: sampler off, comparator in reset, bottom plates at their sampling state
* The comparator's input capacitance changes while it decides; this is its reset value.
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
* DC paths for the floating top plates, 1 Tohm
rbp topp cms 1e12
rbn topn cms 1e12
iac 0 topp dc 0 ac 1

* ARRAY ALONE
* every bottom plate on AC ground
xarr ta 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac
rba ta 0 1e12
iaca 0 ta dc 0 ac 1

* ARRAY AS A DIVIDER
* every bottom plate on 1 V AC, top plate floating at cunits / carr
vbot vb 0 dc 0 ac 1
xdiv td vb vb vb vb vb vb vb vb vb vb vb vb 0 cdac
rbd td 0 1e12

* FIGURES
* C = 1 / (2 pi f |v|) for 1 A AC into a plate
.meas ac vtop find vm(topp) at={fac}
.meas ac varr find vm(ta) at={fac}
.meas ac vdiv find vm(td) at={fac}
.meas ac ctop_ff param='1e15/(twopi*fac*vtop)'
.meas ac carr_ff param='1e15/(twopi*fac*varr)'
* cu_ff: the array's mean unit, bottoms to top plate, / 511
.meas ac cu_ff param='carr_ff*vdiv/511'
* cpar_ff: sampler switches and comparator input
.meas ac cpar_ff param='ctop_ff - carr_ff'
* cd_ff: the top plate's capacitance to vss inside the array
.meas ac cd_ff param='carr_ff - 511*cu_ff'
* cd_target_ff: the dummy that makes Cd + Cpar = 9 Cu, for 512 Cu of sampling capacitance
.meas ac cd_target_ff param='9*cu_ff - cpar_ff'
* gain_err_pct: the dummy's gain error, positive when codes spread away from 512
.meas ac gain_err_pct param='100*(cd_ff + cpar_ff - 9*cu_ff)/(512*cu_ff)'

.save vm(topp) vm(ta) vm(td)
.ac lin 3 {fac/2} {3*fac/2}
.control
set num_threads=1
run
echo "cpar: arrays extracted (capacitance), sampler and comparator schematic, comparator in reset"
quit
.endc
.end
