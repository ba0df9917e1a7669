# nowsar — the project's review table

One table for every finding of the design reviews: R1 to R8 from the review of the plan, R9 to R16 from
the reviews of the later cuts (nowsar design review, sections R1 to R16), and the two
cases found by reading the plan and the specification after the first review (case 1 and case 2
below). Each row names what shows it, on which netlist, and its status. "Schematic" means the
hand-written netlists of netlist/ with estimated wire loads; "extracted" means that the DAC arrays and
the MSB driver bank are their extracted layout (layout/, capacitance only) and the other blocks schematic. "CI run 4",
"CI run 8" and "CI run 10" are the `.ci/run`s on clean clones named in the README (results) and in
doc/design-notes.md, whose signoff reports the figures come from.

| | finding | shown by | status |
|---|---|---|---|
| R1 | the calibration zero was not zero (input short behind the source impedance) | adc bench: 0.3 V held at the inputs through 1 kohm during calibration, the sampler's topp-topn boosted short (bootsw S) from f11 to f12; rows residual_offset and function_typ. The planted fault tests/faults/cal_short_open.patch wires the short's second terminal to topp; the row cal_zero_skew (sampler bench, calibration at full scale) must fail with it ([[fault]] in signoff/nowsar.toml) | fixed, schematic; the fault is run by `signoff run` (CI run 4) |
| R2 | the gain needs a negative dummy | trimdrv (C3 shorted to its top plate in track, to vref after the sampling instant), Cd = 9 Cu - Cpar in cdac; bench cpar measures Cu, Cpar and Cd and prints the gain error left (make cpar); adc bench codes 64 and 960 | fixed, extracted: Cd re-chosen on the drawn array (layout/dac_core.py, 5.61 x 5.61 um) from bench cpar on its extracted netlist: gain error left -0.0008 % at tt, -0.074 % at slow, +0.086 % at fast (README, "Top-plate parasitic"); adc codes 64 and 960 at every corner and seed on the extracted core (README, results) |
| R3 | comparator noise sized at its quietest corner | comp_noise at tt, slow and fast (.noise estimate, labelled so) and at the five crossings (doc/crossings.md) | schematic, every corner in `signoff run` |
| R4 | power-down could not reach the controller | rtl/nowsar_ctrl.sv: pd is an asynchronous reset with a two-flop release; tests/ctl_tb.sv asserts pd mid-conversion and checks a fresh calibration after release; pd bench: pd mid-conversion on transistors, then rewake_cal_convs and t_rewake_code_us | RTL self-check in `make check`; pd bench at fast in `signoff run`; ctl_bench (cocotb, the model as the analog part): 43 releases of pd, pd mid-conversion and calibrations cut short, each re-wake calibrating to a new offset |
| R5 | leakage from long channels and many gates | one shared stepgen; drivers' decode on vddl behind an sg13_hv header with an hv discharge, now the comparator too; vref and ground switch gates on the uncut vdd; pd bench prints each block's share | schematic, fast corner in `signoff run` (pd_current) |
| R6 | CI did not fit its 30 minutes | msbdrv with 36 devices a pair (88 in the first cut), lsbdrv of 4 (8), trimdrv of 26 (38), pdctl of 24 MOS (38); 529 MOS in all (873); capacitance-only extraction of the drawn core; save lists; the adc and pd decks with xtrtol 7, the default charge floor and pacers where a run can stop (bench/pacer.inc, design note 40); `make speed`; README, "Run time" | partly met: in CI run 10 the adc runs took 989 to 1,365 s (16 to 23 minutes) and the whole CI 52 minutes, against 25 and 75 minutes; the slow runs within 1.24 times the tt run; the plan's 3 minutes a run and 30 minutes of CI are not met |
| R7 | calibration rounding on a tie | integer (S + 2) >>> 2 saturated to +-31 in RTL; tie and saturation cases in tests/cases/ctl_offset.txt run by tests/ctl_tb.sv | RTL self-check in `make check`; ctl_bench against the model: 29 ties (11 from differing calibration codes), 9 saturated offsets; the planted fault tests/faults/offset_round_down.patch (ties rounded down) is caught by it |
| R8 | top-plate excursions at power-down entry and wake | sampler bench (conversions, power-down entry and wake; switch_stress); pdstress bench (pd_entry_stress, below) | schematic, every corner in `signoff run` |
| R9 | the comparator's input pair over its rating at power-down entry | pdctl reads the cut rail: the comparator runs on vddl, and the bottoms fall only once vddl has fallen (the comparator's dp and dn with it), the clamps with them; bench pdstress: the whole converter entering power-down mid-conversion with full scale held, stress over the sampler, the comparator's input pair and the trim shorts; row pd_entry_stress (max 1.0, every corner) | fixed: pdstress at fast 0.884, worst device the sampler's XNS PMOS (1.459 V), the comparator's pair under it (schematic, run build/pds2, a direct signoff sim; every corner in CI run 4); on the extracted core 0.833 / 0.776 / 0.884 at tt / slow / fast in CI run 8, with a 0.3 ns step ceiling (design note 39) |
| R10 | msbdrv made before it broke | msbdrv without state: the controller's move flag mv per pair, the timer's interlocked phase lines ga1, ga2 and nf, a tri-state output stage and series reservoir switches; go reaches the data gates two slow inverters after mv (note 19 of doc/design-notes.md); bench msbstep at slow prints the charge through each path per step and shoot_fc; row msb_shoot (max 5 fC, slow) | fixed: shoot_fc 0.0000031 fC at slow in CI run 8 (the pairs from their schematic, msbpair, on the extracted arrays: device currents have no names in an extracted netlist, design note 30; 0.0000029 fC on the schematic in CI run 4), met at the five crossings too (doc/crossings.md, second set); msb_energy 0.555 on the extracted arrays and bank in CI run 8 (0.516 on the schematic); the step delays' NANDs take the late input on top (doc/design-notes.md 27) |
| R11 | vref shorted to ground through the drivers at power-down entry | msbdrv: one data gate drives both devices of each output stage, and h holds it on in power-down; lsbdrv: a NOR from vref with pd in series with the vref path; trimdrv: pd in series with its vref path and beside its ground path; pd bench prints q_vref_entry_pc and q_vdd_entry_pc over two cycles after pd rises | fixed, schematic: figures in the README (pd bench at fast) |
| R12 | trk and cal skew at the end of a calibration conversion | sampler: ens is a latch set by cal and cleared only by trk's fall, enp = trk and not ens; sampler bench with cal falling tskew before trk; row cal_zero_skew at slow and fast, tskew 0, 0.1, 0.2, 0.4, 1 and 2 ns | fixed, schematic: -0.117 to -0.118 mV at slow and -0.320 to -0.325 mV at fast over 0 to 4 ns (first cut: 45.5 mV at fast with 1 ns, 4.0 mV at slow with 2 ns); helper runs build/h_sampler |
| R13 | the comparator's output latch had no state in power-down | the comparator runs on vddl (0 V in power-down) and its latch's outp NAND takes the drivers' power-down (rstb): outp = 1 while the rail comes up; adc_figures prints cmp_pd_mv (cmp's distance from the nearer rail before the release), row cmp_pd_rail (max 60 mV, every corner, seeds 1 to 5); pd bench prints it too | fixed, schematic: 0.0009 mV at tt (build/v_tt), every corner in CI run 4 |
| R14 | the controller's power was outside the power row, and larger than the analog's | rtl/nowsar_ctrl.sv: every register clocked only at the edges where it can change (the kit's gates and latch gates by name), raw in simulation only, a clock tree only on the two wide gated clocks; tools/ctl_flow.sh prints power_uw from a gate-level run of the routed netlist (tests/ctl_power_tb.sv) at the typical Liberty; project row ctl_power (max 4 uW) | not met: 6.02 uW in CI run 10 against the project's 4 uW (62.3 uW before the gating, design note 41), so analog and controller together draw 13.4 uW, over the specification's 12 uW; ctl_power stands in signoff/pending with its best figure |
| R15 | mv reached the pair drivers after the dac bit | each move flag a flip-flop beside its dac bit on the same gated clock, from the same next value, cleared at the rising edge; ctl_flow prints mv_dac_skew_ns at the slow Liberty (reported row mv_dac_skew) | fixed: mv_dac_skew 0.014 ns at slow in CI run 10 (0.23 ns with mv decoded after the dac flip-flop), against the pair driver's margin of three gates (netlist/msbpair.sp) |
| R16 | the sampling switch at power-down entry with an input that moved after sampling | pdstress move = 1: the input steps to the other full scale after the sampling instant and pd rises before the first MSB move; row pd_entry_stress holds both cases at every corner | held, no fix needed: with the input moved, pd_entry_stress 0.878 / 0.885 / 0.884 at tt / slow / fast in CI run 10 (the open input switch XBN at 1.449 V at tt and 1.461 V at slow; at fast the held case's worst, XNS at 1.459 V, stays the worst), met at the five crossings too (doc/crossings.md, third set) |
| case 1 | the vref switches must stay off for the whole of a long power-down | the last gates before every vref PMOS take pd on the uncut vdd; pdctl discharges vddl with an hv NMOS; tools/pd_figures.py fails the pd run unless vddl is below 50 mV at the end of the window | fixed, schematic: pd bench at fast |
| case 2 | the code/valid handshake, and power-down clearing the code | rtl/nowsar_ctrl.sv header: valid is a level from the first calibrated code until pd, code changes only at f9, pd clears both at once; tests/ctl_tb.sv compares code and valid at every half period, pd included | fixed in the RTL and its Icarus bench; ctl_bench runs the user's sequence 19 times (read while valid, capture on a rising edge, then pd) and checks every output 0.5 ns after pd |

Case 1 in full: in power-down every bottom plate is pulled to 0, so each PMOS from vref to a bottom
plate must keep its gate high. In the plan those gates sat on the drivers' logic rail, which power-down
cuts; once the rail has leaked away the PMOS turns on, and vref conducts through the bottom plate's
pull-down to ground, tens of microseconds into power-down, later than a short bench looks.

Case 2 in full: the plan said only that valid is 0 in reset. A monitor that polls slowly would miss a
pulse; one that counts clocks of a level would read one code thirteen times. And since pd resets the
controller asynchronously and the reset test allows no unknown output, pd must clear code too: the user
captures code before asserting pd.
