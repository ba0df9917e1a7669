# nowsar

nowsar is a 10-bit, 500 kS/s differential SAR ADC on IHP SG13G2, for the diagnostic monitor of an
optical-link transceiver. It wakes from power-down, calibrates its own offset with four conversions of
its shorted inputs, gives a valid code within 16 us, and powers down again. Top-plate sampling onto a
differential capacitive DAC; the three MSBs are charged step-wise through two reservoirs (vref/3 and
2 vref/3); a StrongARM comparator; a SystemVerilog controller. This is the second cut on transistors:
every analog block is a hand-written SPICE netlist on the kit's devices, simulated as a schematic with
estimated wire loads; nothing is drawn yet.

## Block diagram

```
             +---------------------- nowsar_analog (transistors, netlist/) -------------------------+
 inp --1k--> | sampler: bootsw P --topp--+-- cdac P <-- trimdrv, lsbdrv x5; msbdrv x6, shared:         |
 inn --1k--> |          bootsw N --topn--+-- cdac N <-- trimdrv, lsbdrv x5  each drives P's A and N's B  |
             |          bootsw S (topp-topn short, cal)     half of one MSB, or N's A and P's B half   |
             |          comparator (first instance) on topp, topn                                    |
 vref -50--> | 20 pF decap; reservoir R1, R2 <-- stepgen (one three-step timer for all MSB halves)   |
 clk --50--> | clkgen: input buffer gated by pd, cmp_clk = clk AND cmp_en                            |
 pd ---50--> | pdctl: cut rail vddl (hv header, hv discharge), power-down order read off that rail   |
             +------|-----------|---------------------------------------|---------------------------+
                  clk_d        cmp     trk cal cmp_en wake step dac_p[8:0] dac_n[8:0] mv_p[8:6] mv_n[8:6]
             +------v-----------v---------------------------------------|---------------------------+
 pd -------> |  nowsar_ctrl (rtl/nowsar_ctrl.sv; d_cosim in the benches): pd = asynchronous reset    | --> code[9:0], valid
             +--------------------------------------------------------------------------------------+
```

Blocks, one a file in netlist/: bootsw (and bootsw_s, bootdrv), sampler, cdac, msbdrv, stepgen, trimdrv,
lsbdrv, reservoir, comparator, clkgen, pdctl, nowsar_analog, and the gates inv, nand2, nand3, nor2,
nor3, aoi22, tgate. Departures from the plan's port lists (pdctl as a block, the sampler's clr, the cut
rail vddl, msbdrv driving a pair of halves with the controller's move flag and the timer's phase
lines, stepgen taking trk as the direction of a move, the comparator on vddl with a reset input) are
written at the head of netlist/nowsar_analog.sp and in doc/design-notes.md. The controller has six
outputs beyond the plan's: mv_p[8:6] and mv_n[8:6], high from the falling edge at which dac_p[k]
(dac_n[k]) changes to the next rising edge (rtl/nowsar_ctrl.sv, header).

## Using it

- Clock 6.5 MHz (13 cycles a conversion, 500 kS/s); vref 1.0 V; vdd 1.08 to 1.32 V; inputs about a
  0.6 V common mode, full scale +-1.0 V differential. LSB = 2.0 V / 1024.
- pd = 1 powers down at once, whatever the converter is doing: code and valid are cleared, the clock
  stops at clkgen's first gate, the cut rail vddl falls (the comparator and the drivers' logic with
  it), and then every bottom plate, both reservoirs and both top plates go to 0 (design review R9:
  doc/design-notes.md, 22).
- After pd falls: two clock cycles of synchroniser, wake and track, four calibration conversions, then
  the first calibrated code at the 68th falling clock edge, about 10.4 us after the release.
- valid is a level: it rises with the first calibrated code and stays high until pd. code changes only
  at the edge f9 of each conversion, every 13 cycles; read it on any rising clock edge while valid = 1.
  pd clears code: capture it before asserting pd. (rtl/nowsar_ctrl.sv, header.)

## Results

Every row of the specification (signoff/nowsar.limits.toml, a copy of the locked file) and the
project's own rows for the repairs of the design review of the first cut (signoff/nowsar.toml). All
transistor figures are from the schematic netlists with estimated wire loads, not from an extracted
layout. CI run 4 is `bash .ci/run` on a clean clone of commit d49fdff, 2026-12-23, with an empty HOME:
exit status 0, 4,676 s, SIGNOFF OPEN with 18 of 22 rows met and the four open rows (the model's and the
cocotb bench's) on the pending list; faults check passed (its signoff report:
build/signoff/nowsar/report.json). Seeds are the mismatch samples 1 to 5 of the converter rows (the
comparator is the converter's first instance).

| row | limit | figure | corner, samples | source | run |
|---|---|---|---|---|---|
| function_typ | code error <= 2 LSB | 1 LSB (codes 63 191 320 448 576 704 833 961 for 64 ... 960) | tt, no mismatch | schematic | CI run 4 |
| dc_codes | code error <= 2 LSB | tt seeds 1-5: 1, 1, 1, 1, 2; slow: 1, 1, 1, 1, 1; fast: 1, 1, 2, 2, 2; all 15 runs complete | every corner, seeds 1-5 | schematic | CI run 4 |
| residual_offset | -1 to +1 LSB | tt seeds 1-5: 0, 0, 0, 0, -1; slow: 0, -1, -1, 0, -1; fast: 0, 0, -1, -1, -1 | every corner, seeds 1-5 | schematic | CI run 4 |
| raw_offset (reported) | none | tt seeds 1-5: -2.5, 0.5, 0.5, -0.5, 5.5 LSB; slow and fast: -2.5, 0.5, 0.5, -0.5, 5.5 and -2.5, 0.5, 1.5, 0.5, 5.5 | every corner, seeds 1-5 | schematic | CI run 4 |
| first_code | <= 16 us | 10.346 to 10.347 us in all 16 runs | every corner, seeds 1-5 | schematic | CI run 4 |
| power | <= 12 uW | 4.18 uW | tt | schematic | CI run 4 |
| pd_current | <= 300 nA | 127.7 nA; vddl at 0.005 mV at the window's end; 10.35 us and four fresh calibrations to the next code after release | fast (85 C) | schematic | CI run 4 |
| comp_noise | <= 0.8 mV rms | 0.224 / 0.165 / 0.284 mV (a .noise estimate) | tt / slow / fast | schematic | CI run 4 |
| comp_offset (reported) | none | -10.38 to +4.06 mV over 15 runs | every corner, seeds 1-5 | schematic | CI run 4 |
| dac_dnl | -0.5 to +0.5 LSB, mean +-3 sigma | -0.224 / +0.295 LSB | tt, 30 seeds | schematic (kit cap_cmim mismatch) | CI run 4 |
| cmim_sigma (reported) | none | 0.328 % (3 x 3 um unit) | tt, 30 seeds | schematic | CI run 4 |
| switch_stress | <= 1.0 | 0.895 / 0.940 / 0.884 | tt / slow / fast | schematic | CI run 4 |
| msb_energy (stretch) | <= 0.6 | 0.516 (21.7 pJ step-wise against 42.1 pJ direct, 8 conversions) | tt | schematic | CI run 4 |
| sndr | >= 55 dB | not built: the model is not written yet (pending) | slow | model | none |
| model_agreement | <= 1 LSB | not built (pending) | every corner | model and schematic | none |
| ctl_bench, ctl_bench_checks | 0 failures, >= 100 checks | not built: the cocotb bench is not written yet (pending) | none | RTL | none |
| ctl_reset | 0 unknown outputs | 0 | none (logic) | RTL in Icarus | CI run 4 |
| ctl_route | 0 violations | 0 | ORFS slow and fast | routed controller | CI run 4 |
| ctl_setup_slack | >= 0 ns | +3.481 ns | ORFS slow and fast, 5 % derate | routed controller | CI run 4 |
| ctl_hold_slack | >= 0 ns | +0.128 ns | ORFS slow and fast, 5 % derate | routed controller | CI run 4 |
| ctl_leakage (reported) | none | 591 nW | ORFS corners | routed controller, Liberty | CI run 4 |
| cal_zero_skew (project, R12) | -0.49 to +0.49 mV | slow: -0.116 mV, fast: -0.320 to -0.322 mV, at tskew 0, 0.1, 0.2, 0.4, 1 and 2 ns | slow, fast | schematic | CI run 4 |
| pd_entry_stress (project, R9) | <= 1.0 | 0.833 / 0.776 / 0.884, worst device the sampler's XNS PMOS in each | tt / slow / fast | schematic | CI run 4 |
| msb_shoot (project, R10) | <= 5 fC | 0.000003 fC | slow | schematic | CI run 4 |
| pd_entry_vref (project, R11) | <= 10 pC | 3.22 pC from vref (2.10 pC from vdd) over two cycles of entry; the first cut: 35 pC | fast | schematic | CI run 4 |
| cmp_pd_rail (project, R13) | <= 60 mV | 0.005 mV; the adc runs print 0.0001 to 0.005 mV before their release at every corner and seed | fast | schematic | CI run 4 |
| pd_shares (project, reported, R5) | none | sum 126.9 nA: drivers and stepgen 77.5, clkgen 19.0, pdctl (with the comparator on its rail) 17.8, sampler 10.5, reservoir 2.2 | fast | schematic | CI run 4 |

The cal-short fault (tests/faults/cal_short_open.patch, design review R1) is caught: with it the row
cal_zero_skew fails (faults check of CI run 4). CI run 3, on commit 8a99512 before the step delays'
NAND order of design note 27, gave the same figures, except that its adc run at slow with seed 2
stopped at 23.09 us ("timestep too small"), so dc_codes, residual_offset and first_code had no value.

The controller's dynamic power is not in the power row, which holds the analog supply and the
reference (the controller is co-simulated, not on transistors); an estimate from the converter's own
switching activity is not made yet. Its leakage is the ctl_leakage row.

Rows that are not met, and parts not built yet, stand in signoff/pending with their reasons; CI prints
that list.

## Top-plate parasitic and the dummy (design review R2)

Bench cpar (bench/cpar.sp) measures, on the schematic, the capacitance of one top plate in the hold
state with a 1 MHz AC current: the whole top plate, the cdac alone without its wire load, and one unit.

| corner | Cu | Cpar | Cd built | Cd wanted (9 Cu - Cpar) | gain error left |
|---|---|---|---|---|---|
| tt | 13.98 fF | 41.8 fF | 84.0 fF | 84.1 fF | -0.0004 % |
| slow (cap wcs) | 15.33 fF | 41.8 fF | 92.3 fF | 96.1 fF | -0.048 % (0.2 LSB at the ends of the range) |
| fast (cap bcs) | 12.63 fF | 41.6 fF | 75.7 fF | 72.1 fF | +0.057 % |

(bench cpar, direct ngspice runs of the deck at each corner, schematic.)

Cd is the one cap_cmim that makes the gain exact, Cd = 9 Cu - Cpar (architecture, section 1): 8.03 x
8.03 um, 84.0 fF at tt, against Cpar = 41.8 fF: the top-plate wire estimate (25 fF in cdac), the
sampler's switches and the comparator's input in reset. The comparator's input capacitance is 4.5 fF
in reset and about 10 fF after a decision (netlist/comparator.sp); the reset value is used, as the
comparator is in reset at the sampling instant. The extracted array will replace the wire estimate.

## Run time (design review R6)

One whole-converter run is the adc deck: 181 clock cycles (27.8 us) of wake-up, four calibration
conversions and nine conversions. Targets: 8 minutes of ngspice's "Total analysis time" at tt without
mismatch on one core (the plan's aim: 3), the slow corner within 1.5 times the tt run, and the whole
.ci/run within 45 minutes on 8 cores. From the log of CI run 4 (each run's run.log; 8 ngspice runs at
once on the machine's 8 cores):

| run | time points | analysis time |
|---|---|---|
| adc at tt, no mismatch | 151,394 | 1,981 s |
| adc at tt, seeds 1-5 | 151,483 to 152,367 | 2,006 to 2,056 s |
| adc at slow, seeds 1-5 | 157,587 to 159,378 | 1,934 to 2,291 s |
| adc at fast, seeds 1-5 | 149,868 to 150,481 | 1,586 to 1,713 s |
| pd at fast | 77,832 | 835 s |
| signoff run, spec rows | | 4,577 s |
| whole .ci/run | | 4,676 s (78 min) |

CI run 5, the same `.ci/run` on a clean clone of commit 1abe33a (which changed only README.md, doc/
and one comment), gave the same time points and figures in less time on a quieter machine: adc at tt
1,581 s, tt seeds 1,594 to 1,623 s, slow 1,739 to 1,828 s, fast 1,551 to 1,607 s, whole .ci/run
4,036 s (67 min).

The same tt run on an otherwise idle machine (`signoff sim signoff/nowsar.toml adc --corner tt
--samples 0`, 2026-12-24, after CI run 4; `make speed` ran beside it for its first 3 minutes): the
same 151,394 points, 1,532 s (26 minutes), 10.1 ms a point.

Met: the slow corner within 1.5 times the tt run (at most 1.16 times: 2,291 s against 1,981 s; the
first cut's slow runs stopped, or took 2,414 to 2,482 s with their own options against 1,880 s at tt
in CI run 2). Not met: 8 minutes a run (26 minutes alone, 33 in CI) and 45 minutes of CI (78).
Why (doc/design-notes.md, 17 to 28): the second cut halved the cost of a time point (529 MOS on the
kit's PSP model against 873, msbdrv 36 a pair against 88; the first 4 us at tt with the first cut's
solver options: 8,147 points and 205 s on the first cut, 8,449 points and about 115 s on the second),
but every converter run now takes about twice the time points (`make speed`, the first 4 us at tt:
16,896 points and 174 s on 2026-12-24 after CI run 4, with one other ngspice run beside it;
8,449 with the default floor) because the configuration's solver options set ngspice's charge
floor to 5e-16 C (chgtol; default 1e-14). With the default floor the runs at slow and fast stop
with "timestep too small" wherever a logic gate on a slow ramp starts to switch after a long time
step (notes 26 to 28); a step delay of inverters in place of the capacitor ramp did not survive the crossings either
(note 28). The 1042 cap_cmim instances (each a 55 mohm resistor and a capacitor) and the
controller's 100 ps output edges set the rest. CI stays under its 120-minute limit.

## Set-up and tests

On a fresh machine with the kit under PDK_ROOT and the tools of the machine (ngspice 45, Icarus
Verilog, signoff):

    make adc     # installs the Python packages, builds the controller, runs the adc bench at typical and prints its codes
    make test    # the project's own short tests, then the whole sign-off run

`signoff` is the project's sign-off tool and the project needs it: `make test` ends with
`signoff run signoff/nowsar.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that all that failed stands in signoff/pending. CI (.ci/run) installs what it uses
and runs `make test`; it fails on a failed test, SIGNOFF FAIL or SIGNOFF ERROR.

Other targets: `make sim BENCH=name CORNER=tt` (one bench at one corner), `make check` (the short tests
alone: Python figure scripts on known answers, and the controller's Icarus bench tests/ctl_tb.sv),
`make speed` (a benchmark, not a test: the adc deck's first 4 us at tt, its time points and analysis
time), `make crossings` (each block's shortest bench at the five crossings of the specification's
ranges, outside CI; results in doc/crossings.md), `make cpar`, `make gmid` (gm/ID tables of the kit's
devices and doc/gmid.png), `make rtl`.

## Where things are

| path | what |
|---|---|
| netlist/ | one block a file, SPICE subcircuits with the reasons for their sizes beside the devices |
| rtl/ | nowsar_ctrl.sv, the controller; nowsar_ctrl_cosim.sv, its one-vector wrapper for d_cosim |
| bench/ | plain ngspice decks; bench/ctrl_cosim.inc co-simulates the controller |
| tools/ | figure scripts run after the decks, the controller's reset test and flow script, the generator of bench/dac_energy.sp |
| gmid/ | the gm/ID deck and script (make gmid) |
| flow/ctl/ | the controller's configuration for the kit's OpenROAD flow |
| signoff/ | the configuration, the locked limits (nowsar.limits.toml, dac.limits.toml for the drawn core to come), the pending list |
| crossings/ | the configuration of the crossings (the converter's, with five more corners), run by make crossings |
| tests/ | short tests (pytest), the controller's Icarus benches, tests/cases/, tests/faults/ (planted faults, each a patch that the sign-off applies to a copy) |
| doc/ | design-notes.md (each design failure: cause, fix), review.md (the review table, R1 to R13 and two later cases), crossings.md, gmid.png |
