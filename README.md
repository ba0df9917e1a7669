# nowsar

nowsar is a 10-bit, 500 kS/s differential SAR ADC on IHP SG13G2, for the diagnostic monitor of an
optical-link transceiver. It wakes from power-down, calibrates its own offset with four conversions of
its shorted inputs, gives a valid code within 16 us, and powers down again.

The input is sampled on the top plates of a differential capacitive DAC. Its three MSBs are charged
step-wise through two reservoirs at vref/3 and 2 vref/3. A StrongARM comparator and a SystemVerilog
controller complete the converter.

This is the second cut on transistors, and every analog block is a hand-written SPICE netlist on the
kit's devices. The DAC unit arrays and the bank of MSB drivers are drawn (layout/, common centroid) and
pass DRC and LVS. Every bench that holds them simulates their extracted netlists (capacitance only).
The other blocks are simulated as schematics with estimated wire loads.

The design is described in three more documents:
- doc/datasheet.md, the datasheet (ports, timing, electrical characteristics, power and energy)
- doc/design_review.rst, the record of the design reviews
- doc/design-notes.md, every design failure with its cause and fix

## Block diagram

```
             +---------------------- nowsar_analog (transistors, netlist/) -------------------------+
 inp --1k--> | sampler: bootsw P --topp--+-- cdac P <-- trimdrv, lsbdrv x5; msbdrv, six pairs:         |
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

Each block is one file in netlist/: bootsw (with bootsw_s and bootdrv), sampler, cdac, msbdrv (the
bank of the six msbpair drivers), stepgen, trimdrv, lsbdrv, reservoir, comparator, clkgen, pdctl and
nowsar_analog. The gates are inv, nand2, nand3, nor2, nor3, aoi22 and tgate.

The netlists depart from the plan's port lists in the following ways, which are listed in
doc/methods.md and explained in doc/design-notes.md:
- pdctl is a block of its own.
- The sampler has a clr input.
- msbdrv, trimdrv and stepgen have a port for the cut rail vddl.
- msbdrv drives a pair of halves, with the controller's move flag and the timer's phase lines.
- stepgen takes trk as the direction of a move.
- The comparator runs on vddl and has a reset input.

The controller has six outputs beyond the plan's, mv_p[8:6] and mv_n[8:6]. Each is high from the
falling edge at which dac_p[k] (dac_n[k]) changes to the next rising edge (doc/datasheet.md,
Operation).

## Using it

- The clock is 6.5 MHz (13 cycles a conversion, 500 kS/s). vref is 1.0 V and vdd is 1.08 to 1.32 V.
- The inputs sit at about 0.6 V common mode, and full scale is +-1.0 V differential. LSB = 2.0 V / 1024.
- pd = 1 powers down at once, whatever the converter is doing. code and valid are cleared, the clock
  stops at clkgen's first gate, and the cut rail vddl falls with the comparator and the drivers'
  logic. Then every bottom plate, both reservoirs and both top plates go to 0 (design review R9,
  doc/design-notes.md, 22).
- After pd falls, two clock cycles of synchroniser, wake and track, and four calibration conversions
  come before the first calibrated code. It arrives at the 68th falling clock edge, about 10.4 us
  after the release.
- valid is a level. It rises with the first calibrated code and stays high until pd.
- code changes only at the edge f9 of each conversion, every 13 cycles. It can be read on any rising
  clock edge while valid = 1.
- pd clears code, so code must be captured before pd is asserted (doc/datasheet.md, Operation).

## Results

The table holds every row of the specification (signoff/nowsar.limits.toml, a copy of the locked file)
and the project's own rows for the repairs of the design reviews (signoff/nowsar.toml). Two terms are
used for the source:
- "Extracted core" means that the run holds the DAC arrays and the MSB driver bank as their extracted
  layout (capacitance only), and every other block as its schematic with estimated wire loads.
- "Schematic" means that the run holds no drawn block.

CI run 15 is `bash .ci/run` on a clean clone of commit 6f08680, 2026-12-25, with an empty HOME. It
took 4,122 s (69 minutes) and ended with exit status 0. The two sign-off runs gave these verdicts:
- signoff/nowsar.toml gave SIGNOFF OPEN. 23 of 27 rows are met, and the four that fail (ctl_power,
  timer_power, msb_energy_whole and model_reservoir_mv) stand in signoff/pending. The three planted
  faults are caught.
- signoff/dac.toml gave SIGNOFF PASS.

CI run 14 (a clean clone of b911216, the same design, 4,443 s) failed only because
model_reservoir_mv, met at fast before the timer of design note 64, gave 10.35 mV there and was not
yet pending (design note 66). CI run 15 adds that pending row and the review's figures, and gives
every figure of CI run 14 again. The results below name CI run 14. The seeds of the converter rows
are the mismatch samples 1 to 5 (the comparator is the converter's first instance).

| row | limit | figure | corner, samples | source | run |
|---|---|---|---|---|---|
| function_typ | code error <= 2 LSB | 0 LSB (codes 64 192 320 448 576 704 832 960) | tt, no mismatch | schematic + extracted core | CI run 14 |
| dc_codes | code error <= 2 LSB | tt (seeds 1-5) 0, 1, 1, 0, 1 / slow 1, 1, 1, 0, 0 / fast 0, 1, 1, 1, 1 | every corner, seeds 1-5 | schematic + extracted core | CI run 14 |
| residual_offset | -1 to +1 LSB | tt (seeds 1-5) 0, 0, -1, 0, -1 / slow 0, -1, 0, 0, 0 / fast 0, 0, 0, 0, -1 | every corner, seeds 1-5 | schematic + extracted core | CI run 14 |
| raw_offset (reported) | none | tt (seeds 1-5) -2.5, 0.5, 1.5, -0.5, 5.5 LSB / slow -2.5, 0.5, 0.5, -0.5, 4.5 / fast -2.5, 0.5, 1.5, 0.5, 5.5 | every corner, seeds 1-5 | schematic + extracted core | CI run 14 |
| first_code | <= 16 us | 10.3464 to 10.3468 us in all 16 runs | every corner, seeds 1-5 | schematic + extracted core | CI run 14 |
| power | <= 12 uW | 4.97 uW, the analog supply and the reference (7.35 uW in CI run 12, before design notes 59 to 65), 10.99 uW with the controller (below) | tt | schematic + extracted core | CI run 14 |
| pd_current | <= 300 nA | 144.8 nA (126.3 nA in CI run 12; the share of the drivers and stepgen rose from 75.8 to 95.3 nA), 10.35 us and four fresh calibrations to the next code after release | fast (85 C) | schematic + extracted core | CI run 14 |
| comp_noise | <= 0.8 mV rms | 0.224 / 0.165 / 0.284 mV (a .noise estimate) | tt / slow / fast | schematic | CI run 14 |
| comp_offset (reported) | none | -10.38 to +4.06 mV over 15 runs | every corner, seeds 1-5 | schematic | CI run 14 |
| dac_dnl | -0.5 to +0.5 LSB, mean +-3 sigma | -0.413 / +0.051 LSB (the schematic: -0.224 / +0.295) | tt, 30 seeds | extracted cdac (kit cap_cmim mismatch) | CI run 14 |
| dac_dnl_drawn (signoff/dac.toml) | -0.5 to +0.5 LSB, mean +-3 sigma | -0.413 / +0.051 LSB | tt, 30 seeds | extracted cdac | CI run 14 |
| cmim_sigma (reported) | none | 0.328 % (3 x 3 um unit) | tt, 30 seeds | schematic (one unit) | CI run 14 |
| switch_stress | <= 1.0 | 0.895 / 0.935 / 0.884 | tt / slow / fast | schematic sampler on the extracted arrays | CI run 14 |
| msb_energy (stretch), msb_energy_drawn (stretch, signoff/dac.toml) | <= 0.6 | 0.546 (31.9 pJ step-wise against 58.5 pJ direct, 8 conversions), 0.516 on the schematic (21.7 against 42.1 pJ, CI run 4) | tt | extracted arrays and bank | CI run 14 |
| DRC, LVS (signoff/dac.toml) | no violation, match | no violation in cdac or msbdrv, 513 devices and 14 ports (cdac) and 264 devices and 34 ports (msbdrv) match | none | layout | CI run 14 |
| sndr | >= 55 dB | 60.12 dB (ENOB 9.69), the worst of ten capacitor mismatch draws, 60.58 dB without mismatch | slow | model, parameters from block decks (extracted cdac) | CI run 14 |
| model_agreement | <= 1 LSB | 0 / 0 / 1 LSB over the 8 DC inputs | tt / slow / fast, no mismatch | model against the adc deck (extracted core) | CI run 14 |
| ctl_bench, ctl_bench_checks | 0 failures, >= 100 checks | 0 failures, 1,168 codes compared with the model (491 calibrated codes, 658 raw codes, 19 user captures) and 3,041 checks of timing, offsets and power-down | none (logic) | RTL in Icarus (cocotb), the model as the analog part | CI run 14 |
| ctl_reset | 0 unknown outputs | 0 | none (logic) | RTL in Icarus | CI run 14 |
| ctl_route | 0 violations | 0 | ORFS slow and fast | routed controller | CI run 14 |
| ctl_setup_slack | >= 0 ns | +2.838 ns | ORFS slow and fast, 5 % derate | routed controller | CI run 14 |
| ctl_hold_slack | >= 0 ns | +0.110 ns | ORFS slow and fast, 5 % derate | routed controller | CI run 14 |
| ctl_leakage (reported) | none | 387 nW, the largest of the flow's three Liberty corners; the kit has none at ff and 85 C (datasheet, Power and energy) | slow Liberty (1.08 V, 125 C) | routed controller, Liberty | CI run 14 |
| cal_zero_skew (project, R12) | -0.49 to +0.49 mV | -0.112 mV at slow, -0.306 to -0.309 mV at fast, at tskew 0, 0.1, 0.2, 0.4, 1 and 2 ns | slow, fast | schematic sampler on the extracted arrays | CI run 14 |
| pd_entry_stress (project, R9, R16) | <= 1.0 | 0.833 / 0.776 / 0.884 with the input held, 0.879 / 0.887 / 0.884 with the input moved by full scale after sampling | tt / slow / fast | schematic + extracted core | CI run 14 |
| msb_shoot (project, R10) | <= 5 fC | 0.000003 fC (0.69 fC at the worst of the five crossings, doc/crossings.md) | slow | pairs schematic (msbpair), arrays extracted | CI run 14 |
| pd_entry_vref (project, R11) | <= 10 pC | 4.66 pC from vref (1.83 pC from vdd) over two cycles of entry, 35 pC in the first cut | fast | schematic + extracted core | CI run 14 |
| cmp_pd_rail (project, R13) | <= 60 mV | 0.005 mV | fast | schematic + extracted core | CI run 14 |
| pd_shares (project, reported, R5) | none | sum 144.6 nA: drivers and stepgen 95.3, clkgen 18.9, pdctl (with the comparator on its rail) 17.8, sampler 10.5, reservoir 2.2 | fast | extracted bank, other blocks schematic | CI run 14 |
| ctl_power (project, R14) | <= 4 uW | 6.02 uW, not met (pending) | typical Liberty, gate-level activity of 40 conversions | routed controller | CI run 14 |
| mv_dac_skew (project, reported, R15) | none | 0.014 ns, mv after its dac bit (0.23 ns when mv was decoded after the dac flip-flop) | ORFS slow | routed controller | CI run 14 |
| power_shares (project, reported, R19) | none | sum 4.966 uW, equal to the bench's own total (table below) | tt | schematic + extracted core | CI run 14 |
| power_analog (project, R19) | <= 5.0 uW | 4.966 uW (4.94 to 5.00 uW over seeds 1-5) | tt | schematic + extracted core | CI run 14 |
| timer_power (project, R19) | <= 0.6 uW | 0.721 uW, not met (pending; 3.19 uW in CI run 12) | tt | schematic + extracted core | CI run 14 |
| msb_energy_whole (project, R19) | <= 0.8 | 0.963, not met (pending): 57.36 pJ step-wise with the timer's 11.56 and the pair logic's 13.88, against 59.58 pJ direct with its drivers' 1.12, 8 conversions (1.557 in CI run 12) | tt | extracted arrays and bank | CI run 14 |
| model_reservoir_mv (project, R19) | <= 10 mV | 8.21 / 4.66 / 10.35 mV, not met at fast (pending, design note 66) | tt / slow / fast | model against msbstep | CI run 14 |

The sndr row converts a sine of 248.9 kHz at -0.5 dBFS, 4,096 samples. At worst over the draws, its
raw transfer has DNL 0.38 LSB and INL 0.45 LSB. In the model_agreement row at fast in CI run 12, the
transistors gave 833 and 961 for the codes 832 and 960, and the model gave 832 and 961 for them and 191 for 192.

Each planted fault was caught in CI runs 12 and 14 (the figure below is CI run 12's):
- The cal-short fault (tests/faults/cal_short_open.patch, design review R1) makes the row
  cal_zero_skew fail.
- The boost-capacitor fault (tests/faults/boost_cap_quarter.patch, with the input switches' CB drawn
  6 x 6 um) raises the switch's Ron toward the top of the range. The model's SNDR falls to 39.9 dB,
  and the row sndr fails.
- The logic fault (tests/faults/offset_round_down.patch) takes the offset's rounding constant 2045
  for 2044, so ties go down, and ctl_bench fails.
- The layout fault (tests/faults/spare_on_c0.patch) draws the array's spare site, C0's mirror, on
  C0's net, and LVS of cdac fails.

The first three faults are in signoff/nowsar.toml and the layout fault is in signoff/dac.toml. The
schematic's figures quoted beside some rows come from CI run 4 (clean clone of d49fdff, 2026-12-23),
in which every converter run completed.

The power row holds the analog supply and the reference. The controller is co-simulated and draws
nothing in the adc run, so its power comes from its routed netlist. tools/ctl_flow.sh runs that
netlist in Icarus with the kit's cell models through a wake, the four calibration conversions and 40
conversions at 500 kS/s (tests/ctl_power_tb.sv). OpenSTA reads that activity at the typical Liberty.
The controller draws 6.02 uW in CI run 14, down from 62.3 uW before its registers were clock-gated
(design note 41).

The sum of 4.97 uW analog and 6.02 uW controller is 10.99 uW, under the specification's 12 uW. In
CI run 12 the analog part drew 7.35 uW and the sum was 13.4 uW. The step timer then drew 3.19 uW,
because its phase lines ran through the bank to every pair's reservoir switches. Each pair now gates
its own switches, the timer's delays draw no crossbar current and its lines interlock, and the bank's
window nets lie apart (design notes 59 to 65). The power_shares bench splits the analog power by
block supply pin (CI run 14, tt, eight conversions):

| block | uW | share |
|---|---|---|
| MSB pairs from vref | 1.959 | 39 % |
| MSB pair logic (vdd and vddl) | 0.871 | 18 % |
| stepgen (vddl) | 0.721 | 15 % |
| LSB drivers (vref and vdd) | 0.598 | 12 % |
| comparator (vddl) | 0.361 | 7 % |
| clkgen | 0.244 | 5 % |
| trim drivers | 0.156 | 3 % |
| sampler | 0.067 | 1 % |
| pdctl, reservoir, decoupling | -0.006, 0.006, -0.011 | |
| sum | 4.966 | |

The sum equals the bench's own total from vdd and vref and the adc bench's power_uw. Counted whole
(dac_energy's ratio_whole), step-wise charging now costs 0.963 of direct switching with its drivers,
against 1.557 in CI run 12. The timer (0.72 uW against 0.6) and the whole ratio (against 0.8) are
still not met after their recorded attempts (design notes 64 and 65), and stand in signoff/pending.
The project's row ctl_power (4 uW) is not met after thirteen recorded attempts (design notes 41 and
50). It stands in signoff/pending with its best figure.

The calibrated output range follows from the offset (design review R20). The offset is subtracted
after the DAC's range and the result is clamped, so the calibrated code covers max(0, -offset) to
1023 - max(0, offset), where offset is the controller's rounded offset in LSB. With the raw offsets
of CI run 14 the controller's offsets are -2, 1, 2, 0 and 6 at tt (seeds 1 to 5), -2, 1, 1, 0 and 5
at slow and -2, 1, 2, 1 and 6 at fast, so the range is 2 to 1023 for seed 1, 0 to 1022 or 1021 for
seeds 2 and 3, 0 to 1023 (0 to 1022 at fast) for seed 4, and 0 to 1017 (0 to 1018 at slow) for seed
5. tests/test_model.py holds offsets of +31 and -31 LSB with inputs at both ends and beyond.

Rows that are not met, and parts not built yet, stand in signoff/pending with their reasons. CI prints
that list.

## The model (model/)

model/nowsar_model.py follows the charge on the two top plates. At the sampling instant each plate
holds its input, tracked through the source's 1 kohm and the switch's Ron (read at eleven levels) onto
the plate's capacitance, plus a kT/C draw. C3, shorted to the plate during track, then goes to vref.

Every decision moves the halves and groups that the controller's dac_p and dac_n name. The move of each
bottom plate since the sampling state moves its top plate by C_group / C_top. The comparator decides on
the difference of the plates less its offset, with a fresh noise draw each time. The controller's
arithmetic turns four calibration conversions (plates shorted) into the offset, and every later raw
code into a calibrated one. The reservoirs share charge with each half that steps through them, so the
model also gives the reference's share of the MSB energy.

Every parameter comes from a deck that the bench runs at its own corner through signoff's header and
cells (model/blocks.py). Nothing is typed in or kept between runs, and a missing or garbled figure
fails the bench.

| parameter | deck | slow (model bench, CI run 14) |
|---|---|---|
| C8a..C0, each group to its top plate | bench/model_caps.sp, extracted cdac | 2036.1, 2039.7, 1018.0, 1019.0, 509.9, 509.7, 510.5, 255.1, 127.9, 63.9, 32.3, 16.2 fF |
| the array's own top-plate capacitance (dummy and wiring) | same | 120.4 fF |
| top-plate parasitic (sampler, comparator in reset) | bench/cpar.sp | 16.8 fF |
| comparator offset, noise | bench/comp_offset.sp, bench/comp_noise.sp (a .noise estimate) | 0.002 mV, 0.165 mV rms |
| input switch Ron at 0.1 to 1.1 V | bench/model_ron.sp | 142 to 235 ohm |
| reservoirs at wake, their capacitance | bench/msbstep.sp, bench/model_caps.sp | 331.1 and 661.4 mV, 5.76 pF, phases on 18.8 and 19.6 ns |
| unit capacitor sigma | 256 drawn units in one run of the kit's mismatch model | 0.330 % |

The model bench (slow) converts a coherent sine of 4,096 samples at 248.9 kHz and -0.5 dBFS. It uses
the noise seed 1 and ten capacitor mismatch draws (seeds 1 to 10) from the measured unit sigma, and
prints the worst SNDR as model.sndr_db.

The agree bench runs the adc deck on transistors at its corner, without mismatch. Because it is the
same deck, it takes no longer than an adc run. It then runs the model with that corner's parameters on
the same inputs, and prints the largest code difference over the 8 DC inputs.

The model leaves out:
- the comparator's dependence on the common mode, and its decision time
- the settling of each DAC step
- charge injection at the sampling instant
- the reference's own noise
- the drivers' energy

Its reservoirs do not follow msbstep closely. Over that run's two conversions the model ends at 377.0
and 622.5 mV, and the transistors at 382.0 and 720.9 mV. The model's MSB energy (0.389 of direct
switching, the reference's charge alone) is therefore no substitute for the figure of bench dac_energy
(0.555, extracted arrays and bank).

## Top-plate parasitic and the dummy (design review R2)

Bench cpar (bench/cpar.sp, `make cpar`) measures one top plate of the extracted array in the hold
state, with a 1 MHz AC current. It measures the whole top plate as in the converter, the array alone,
and the array with all its bottom plates driven, which tells the units' capacitance from the top
plate's own capacitance to vss.

The table uses three quantities:
- Cu is the array's mean unit with its wiring. The 3 x 3 um cap_cmim alone is 13.98 fF at tt.
- "Cd and wiring" is the top plate's capacitance to vss inside the array. It is made of the dummy Cd,
  the spare unit and 52 fF of wiring (the sheet's fringe to the dummy ring, the sheet over the gaps
  between plates, and the strap).
- Cpar is what lies outside the array (the sampler's switches and the comparator's input in reset).

| corner | Cu | Cpar | Cd and wiring | wanted (9 Cu - Cpar) | gain error left |
|---|---|---|---|---|---|
| tt | 14.578 fF | 16.76 fF | 114.38 fF | 114.44 fF | -0.0008 % |
| slow (cap wcs) | 15.925 fF | 16.84 fF | 120.44 fF | 126.48 fF | -0.074 % (0.33 LSB at codes 64 and 960) |
| fast (cap bcs) | 13.231 fF | 16.61 fF | 108.32 fF | 102.47 fF | +0.086 % (0.39 LSB) |

The figures come from `signoff sim signoff/nowsar.toml cpar` on commit ea6d50a (2026-12-24), with the
arrays extracted from build/layout/cdac.gds and the sampler and comparator as schematics.

Cd is the one cap_cmim that makes the gain exact, Cd = 9 Cu - Cpar (architecture, section 1). It was
chosen on the extracted array as 5.61 x 5.61 um (CD_W, CD_L in layout/dac_core.py, xd in
netlist/cdac.sp). The schematic's estimate had put 25 fF of top-plate wiring and 84 fF of Cd. The drawn
array carries 52 fF of wiring to vss and the spare unit, and the sampler and the comparator add only
16.8 fF. The first extraction therefore gave +0.70 % until Cd was re-chosen (doc/design-notes.md, 32).

The error left at slow and fast is wider than the schematic's (-0.048 / +0.057 %), because the wiring
does not follow the MIM's capacitance corner while 9 Cu does. The comparator's input capacitance is
4.5 fF in reset and about 10 fF after a decision (netlist/comparator.sp). The reset value is used, as
the comparator is in reset at the sampling instant.

## The drawn core

`make layout` runs layout/dac_core.py (gdstk), which writes build/layout/cdac.gds and, through
layout/msbdrv.py, build/layout/msbdrv.gds. Neither is committed. `make dac` runs the core's own
sign-off, signoff/dac.toml, of kind analog. It holds DRC in the kit's KLayout deck, LVS with Magic and
netgen, capacitance extraction, and the locked rows of signoff/dac.limits.toml on the extracted
netlists. The reasons for each choice are in doc/methods.md. doc/layout.png (written by
`make layout-png` from the same script) shows the core with the groups coloured.

- cdac is one side of the DAC. P and N are the same cell, and N is its mirror image. The cell holds
  511 units, the spare unit and Cd, each a cap_cmim, on 32 x 16 sites at 4.8 um. The common centroid
  is by point symmetry, with each group's sites in mirrored pairs about the array's centre. The groups
  are dispersed as regular sub-lattices, and the A and B halves of each MSB alternate row by row (C8,
  C6) or every second column (C7).
- A ring of 98 dummy units on vss surrounds the array, and one TopMetal1 sheet forms the top plate.
  Each unit's bottom plate goes down two Via4 to a Metal4 stub of the same length for every unit, onto
  its group's Metal3 track under the row. The tracks end on Metal4 collector buses and the ports at the
  array's side. The cell is 190 x 94 um (17,946 um2).
- msbdrv is the bank of the six pair drivers (netlist/msbdrv.sp, netlist/msbpair.sp). It is built from
  the kit's PCells with one finger a device (264 MOS, as the schematic). Each pair is a band whose A and
  B stages are mirror images about the centre line, so that each driver's wire to the left (P) array
  and to the right (N) array has the same length. The P outputs are on the left edge and the N outputs
  on the right. Each pair gates its own reservoir switches, so only the timer's lines ga1, ga2 and nf
  cross the bands. The cell is 58.5 x 170.6 um (9,975 um2).
- The core (two arrays and the bank side by side) is about 450 x 160 um.

| figure | value | source |
|---|---|---|
| DRC, kit KLayout deck | no violation in cdac or msbdrv | signoff run signoff/dac.toml (CI run 14) |
| LVS | 513 devices and 14 ports match in cdac (the 98 ring dummies dropped as shorted), 264 devices and 34 ports in msbdrv | same |
| wiring (extracted) | cdac 1,790 fF (1.09 pF between groups' bottom plates, design note 61), msbdrv 1,238 fF | same |
| bottom-plate wiring to the top plate, a unit | C8 0.595 fF, C7 0.585, C6 0.603, C5 0.623, C4 0.615, C3 0.655, C2 0.641, C1 0.815, C0 0.905 (C0 and C1 carry a whole row's track for one or two units) | the extracted cdac netlist of CI run 12, before the tracks were spread |
| dac_dnl_drawn | -0.413 / +0.051 LSB, met (limit +-0.5) | dac_mm on the extracted cdac, 30 seeds, CI run 14 |
| msb_energy_drawn | 0.546, met (stretch, limit 0.6) | dac_energy on the extracted cdac and msbdrv, CI run 14 |

Only the arrays and the driver bank are drawn. The sampler, the comparator, the LSB and trim drivers,
stepgen, the reservoirs, clkgen and pdctl are not, and they keep their estimated wire loads.

The wiring between the core's three cells (the bank's outputs to the arrays' buses) is not drawn
either. The arrays' buses and the bank's edges carry the ports, and the wires that join them are
outside both cells' extraction. Bench msbstep holds the six pairs as their schematic (msbpair),
because it reads each path's current at named devices, which an extracted netlist renumbers
(doc/design-notes.md, 30). Its arrays are extracted.

## Run time (design review R6)

One whole-converter run is the adc deck. It covers 181 clock cycles (27.8 us) of wake-up, four
calibration conversions and nine conversions. The targets are:
- at most 25 minutes of ngspice's "Total analysis time" for an adc run in CI (the plan's aim was
  3 minutes on one core)
- the slow corner within 1.5 times the tt run
- the whole .ci/run within 110 minutes on this 8-core machine, with the three agree runs

The adc and pd decks bound the time step only where a run can stop (bench/pacer.inc,
doc/design-notes.md, 40). They use xtrtol 7 in place of the trtol of 1 that the XSPICE bridges force,
and ngspice's default charge floor. Three pacers hold the step to 0.1 ns, one while the comparator
decides, one while a step delay of the timer switches, and one while the clock input ramps.

The table is taken from the log of CI run 14 (each run's run.log), with 8 ngspice runs at once on the
machine's 8 cores and the extracted core in every run.

| run | time points | analysis time |
|---|---|---|
| adc at tt, no mismatch | 67,367 | 1,117 s |
| adc at tt, seeds 1-5 | 66,685 to 67,616 | 1,115 to 1,138 s |
| adc at slow, seeds 1-5 | 81,678 to 84,778 | 1,436 to 1,631 s |
| adc at fast, seeds 1-5 | 62,908 to 63,689 | 854 to 936 s |
| pd at fast (wake, power-down mid-conversion, re-wake to the next code) | 35,503 | 472 s |
| power_shares at tt (the adc sequence, each block on its own supply pins) | 67,309 | 984 s |
| dac_energy at tt | 29,507 | |
| agree at tt / slow / fast (the adc deck without mismatch) | 67,367 / 82,413 / 63,028 | 995 / 1,554 / 963 s |
| whole .ci/run | | 4,443 s (74 minutes, exit status 2, model_reservoir_mv not yet pending) |

signoff starts the 16 adc runs first, eight at a time, so the whole run is about two adc runs end
to end.

CI run 16 (`CI=true bash .ci/run` on a clean clone of f6589a9, 2026-12-26, the same design) took
6,615 s (110 minutes, exit status 0), over the 110-minute target. Every transistor run took about
1.5 times its CI run 14 time (analysis time: adc at slow 2,227 to 2,411 s, at tt 1,608 to 1,657 s,
at fast 1,395 to 1,511 s; power_shares 1,565 s; pd 788 s), with no other work on the machine, so the
machine ran slower that day; every adc run at tt and slow, and one at fast, was over the 25-minute
target. Its run folders were not kept, so its time points are not given.

CI run 17 (the same command on a clean clone of e58d98c, 2026-12-26, the same design, documents
changed only) took 6,745 s (112 minutes, exit status 0), over the 110-minute target again. Its
time points, read from each run.log (tools/speed.py's figures), equal CI run 14's in every run of
the table. Analysis time: adc at tt 1,370 to 1,392 s, at slow 2,010 to 2,102 s (over the 25-minute
target, and up to 1.53 times the tt run against 1.5), at fast 1,255 to 1,344 s; agree at tt / slow
/ fast 2,441 / 2,969 / 2,367 s; power_shares 2,388 s; pd 664 s. dac_energy's log gives 29,507 time
points and, as in the table, no analysis time.

`make speed` runs the first 6 us at tt with this control and, beside it, with the control of commit
e24f879 (the fixed comparator pacer, chgtol 5e-16, trtol 1), both with the present controller. On
2026-12-25, with other runs sharing the machine, it gave 13,299 points and 198.6 s against 30,594
points and 386.5 s, ratios of 0.435 and 0.514.

The whole tt run without mismatch was run by hand on e24f879 with
`signoff sim ... adc --corner tt --samples 0` (157,731 points as in CI run 8, 2,354 s). It gives the
codes 512, 64, 192, 320, 448, 576, 704, 832 and 960 and 7.3885 uW. CI run 10 gives the same codes and
7.3524 uW (-0.49 %).

In CI run 14 two of the three targets were met and one was missed:
- at most 27.2 minutes a run (slow seed 1, 1,631 s), against 25 minutes: missed. The thick-oxide
  step delays of design note 64 ramp for about 19 ns at slow, where the pacer holds the step to
  0.1 ns, so the slow runs take 82,000 to 85,000 points against 77,000 to 80,500 in CI run 12
  (design note 67).
- the slow corner at 1.43 times the tt run (1,631 against 1,138 s), against 1.5 times
- 74 minutes of CI with the agree runs, against 110 minutes (79 minutes in CI run 12)

## Set-up and tests

A fresh machine needs the kit under PDK_ROOT and the machine's tools (ngspice 45, Icarus Verilog,
signoff). Two commands set up and check the project:

    make adc     # installs the Python packages, builds the controller, runs the adc bench at typical and prints its codes
    make test    # the project's own short tests, then the whole sign-off run

`signoff` is the project's sign-off tool and the project needs it. `make test` ends with
`signoff run signoff/nowsar.toml` (the converter) and, beside it, `signoff run signoff/dac.toml` (the
drawn core), whose log it prints after. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that all that failed stands in signoff/pending. CI (.ci/run) installs what it
uses and runs `make test`. It fails on a failed test, SIGNOFF FAIL or SIGNOFF ERROR.

| target | what it does |
|---|---|
| `make sim BENCH=name CORNER=tt` | one bench at one corner |
| `make check` | the short tests alone (Python figure scripts and the model on known answers, the controller's Icarus bench tests/ctl_tb.sv and its cocotb bench tests/ctl_bench) |
| `make model` | the model's SNDR at slow |
| `make agree CORNER=tt` | the adc deck against the model at one corner |
| `make speed` | a benchmark, not a test (the adc deck's first 6 us at tt with the step control and with the one it replaced, side by side) |
| `make crossings` | each block's shortest bench at the five crossings of the specification's ranges, outside CI (results in doc/crossings.md) |
| `make cpar` | the top-plate parasitic bench |
| `make gmid` | gm/ID tables of the kit's devices and doc/gmid.png |
| `make rtl` | the controller's co-simulation model |
| `make layout` | the drawn core's GDS in build/layout |
| `make dac` | the drawn core's sign-off run alone |
| `make layout-png` | doc/layout.png |

## Where things are

| path | what |
|---|---|
| netlist/ | one block a file, SPICE subcircuits with the reasons for their sizes beside the devices |
| rtl/ | nowsar_ctrl.sv (the controller) and nowsar_ctrl_cosim.sv (its one-vector wrapper for d_cosim) |
| bench/ | plain ngspice decks (model_caps and model_ron give the model's array and switch) |
| bench/ctrl_cosim.inc | the controller's co-simulation |
| bench/pacer.inc | the step control of the adc and pd decks, from the pacers of bench/pace.inc |
| tools/ | figure scripts run after the decks, the controller's reset test and flow script (routing, slack, power from a gate-level run, mv skew), speed.py (make speed), the generator of bench/dac_energy.sp |
| layout/ | dac_core.py, the drawn core (the arrays, make layout), and msbdrv.py, the driver bank it draws beside them |
| gmid/ | the gm/ID deck and script (make gmid) |
| flow/ctl/ | the controller's configuration for the kit's OpenROAD flow |
| signoff/ | the configurations nowsar.toml (the converter) and dac.toml (the drawn core), their locked limits (nowsar.limits.toml, dac.limits.toml) and the pending list |
| crossings/ | the configuration of the crossings (the converter's, with five more corners), run by make crossings |
| model/ | nowsar_model.py (the converter's model), blocks.py (its parameters from block decks at the bench's corner) and bench.py (the model and agree benches) |
| tests/ | short tests (pytest), the controller's Icarus benches (ctl_tb.sv, ctl_reset_tb.sv, and ctl_power_tb.sv for the activity of the power figure), its cocotb bench (ctl_bench/, run by tools/ctl_bench.sh), tests/cases/, and tests/faults/ (planted faults, each a patch that the sign-off applies to a copy) |
| doc/ | datasheet.md with its plots (spectrum.png, dnl_inl.png, wakeup.png and power.png from `make plots`, layout.png from `make layout-png`), design_review.rst (the review table, R1 to R16 and two later cases), design-notes.md (each design failure with its cause and fix), methods.md (bench methods and the reasons behind the netlists and scripts), crossings.md, gmid.png |
