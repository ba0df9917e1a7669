Design review record
====================

Findings of the review of the plan (R1 to R8), of the reviews of the later cuts (R9 to R21) and two
cases found by reading the plan and the specification after the first review, and one found by
reading the datasheet. Severity is high where the fault breaks a row of the specification or a
device rating, medium where it breaks a project row or costs margin that a corner can use up, and
low where it only narrows a margin. Figures come from CI run 12 (``.ci/run`` on a clean clone,
README), before the repair of R19, unless another run is named; "extracted" means the DAC arrays and
the MSB driver bank as their extracted layout, every other block as its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 30 29

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R1
     - The inputs shorted in front of the 1 kohm sources: 0.3 V held during calibration leaves
       7 LSB at 100 ohm, and at slow the offset saturates.
     - high
     - Calibration opens both input switches and closes a boosted switch between topp and topn.
     - adc bench (0.3 V held), rows residual_offset and dc_codes; planted fault
       tests/faults/cal_short_open.patch fails cal_zero_skew.
   * - R2
     - Cd = Cu - Cpar is negative for Cpar of 20 to 60 fF; up to 2 LSB at codes 64 and 960.
     - high
     - C3 is a trim group, shorted to its top plate in track; Cd = 9 Cu - Cpar, chosen on the
       extracted array.
     - bench cpar (gain error -0.074 % at slow, +0.086 % at fast); adc codes 64 and 960 at every
       corner and seed.
   * - R3
     - Noise sized at ss, -40 C grows to 0.85 to 1.1 mV at ff, 85 C, over 0.8 mV.
     - high
     - Integration capacitance sized for 0.6 mV at ff, 85 C.
     - comp_noise at every corner (0.165 to 0.284 mV, a .noise estimate) and at the crossings.
   * - R4
     - clkgen stops the clock at pd, so a clocked pd is never seen and the next wake resumes with
       the old offset.
     - high
     - pd is the controller's asynchronous reset, released through a two-flop synchroniser.
     - tests/ctl_tb.sv; ctl_bench (43 releases, pd mid-conversion, calibrations cut short, each
       re-wake to a new offset); pd bench at fast.
   * - R5
     - Long-channel delay stages leak ten times more; 300 to 480 gates exceed 300 nA at ff, 85 C.
     - high
     - One shared stepgen; an hv header on the drivers' logic rail; hv or stacked devices across
       supplies in power-down.
     - pd bench at fast, 126.3 nA; each block's share in pdshare.
   * - R6
     - About 20 whole-converter runs of 5 minutes behind DRC, LVS and extraction do not fit CI.
     - medium
     - Capacitance-only extraction, smaller drivers, save lists, step control where a run can stop
       (design note 40).
     - README run-time table: adc runs within 25 minutes, CI within 110 minutes with the agree
       runs; the plan's 3 minutes a run is not met.
   * - R7
     - Four equal calibration codes give a half every time; Python rounding and an RTL shift differ.
     - medium
     - Integer (S + 2) >> 2 saturated to +-31 in both RTL and model.
     - tests/ctl_tb.sv with tests/cases/ctl_offset.txt; ctl_bench (29 ties, 9 saturated); planted
       fault tests/faults/offset_round_down.patch fails ctl_bench.
   * - R8
     - A top plate at 1.1 V reaches 1.66 V when the bottoms step up at wake.
     - high
     - Top plates go to 0 in power-down, before the bottoms move.
     - sampler bench, switch_stress at every corner.
   * - R9
     - Bottoms fall 3 ns after the clamps close: the comparator pair sees 1.77 V from gate to drain at fast.
     - high
     - pdctl lets the bottoms fall only once the cut rail vddl has fallen.
     - pdstress, pd_entry_stress at every corner (0.833 / 0.776 / 0.884).
   * - R10
     - msbdrv shorts r1 to r2 and vref to a reservoir for two gate delays at each step.
     - high
     - Stateless pair driver with the move flag and interlocked phase lines, break-before-make.
     - msbstep at slow, msb_shoot 0.0000031 fC; msb_energy 0.555.
   * - R11
     - At pd entry the vref PMOS and the ground NMOS of each half are on together: 35 pC an entry.
     - high
     - The vref gates take pd on the uncut vdd.
     - pd bench at fast, pd_entry_vref 4.81 pC.
   * - R12
     - cal falling before trk by more than one inverter reopens the input switches after the short.
     - medium
     - ens is a latch set by cal and cleared only by trk's fall.
     - sampler bench, cal_zero_skew at slow and fast over tskew 0 to 2 ns.
   * - R13
     - cmp sits at 0.58 V in power-down, the latch at its metastable point.
     - medium
     - The comparator runs on vddl and its latch takes the drivers' power-down.
     - cmp_pd_rail (pd bench at fast, 0.004 mV); adc runs at every corner and seed.
   * - R14
     - The routed controller draws 68.6 uW, outside the power row and over the analog's.
     - high
     - Clock gating with the kit's cells, raw in simulation only, small clock tree; the flow
       counts the power from a gate-level run.
     - ctl_power 6.02 uW against 4 (not met, pending); analog and controller 10.99 uW, under 12
       (CI run 14, after R19's repair).
   * - R15
     - mv decoded after the dac flip-flop leaves later than go, eating the pair driver's margin.
     - low
     - Each move flag is a flip-flop beside its dac bit.
     - ctl_flow, mv_dac_skew 0.014 ns at slow.
   * - R16
     - An input moved by full scale after sampling puts about 1.55 V across the open switch at
       pd entry.
     - low
     - None needed.
     - pdstress move = 1, pd_entry_stress 0.878 / 0.885 / 0.884.
   * - R17
     - The heaviest edge (f9) draws about four times the mean edge's charge from a cut controller
       rail, so a rail sense at the plan's threshold would reset a running controller at ss, 1.08 V.
     - high
     - Open: the controller's rail cut (ctlpwr) is not built, so nothing can droop yet. The header
       is to be sized on f9 at ss from the gate-level run, and the ready flag cleared only by pd.
     - Not yet shown; the ctlpwr bench and its cocotb case come with the block.
   * - R18
     - The plan's event energy (90 pJ) left out the wake's charges from vref, the short conversions'
       DAC work and the rail's recharge, so the rail cut costs energy above a few events a
       millisecond at typical.
     - medium
     - Open: the event energy is still estimated from the power and the pd bench (datasheet, Power
       and energy), not integrated in one deck with ctlpwr and isol.
     - Not yet shown; a row event_energy_pj at tt and fast comes with the rail cut.
   * - R19
     - The step timer drew 3.19 uW of the analog 7.35 uW, and with the pair logic it spent 3.9 uW
       to save about 1.65 uW from vref; the converter with its controller drew 13.4 uW, over 12.
     - high
     - Each pair gates its own reservoir switches, so only ga1, ga2 and nf run through the bank
       (46 to 54 fF each, 90 to 147 fF before); one switch a path; the timer's delays reset in turn
       on thick-oxide ramps and its lines interlock; the bank's window nets apart (design notes
       59 to 65). The MSB energy is counted whole in dac_energy.
     - power_analog 4.97 uW at tt (met; 4.94 to 5.00 over seeds 1 to 5), power_shares with the timer 0.72 uW
       (CI run 14); timer_power and msb_energy_whole (0.963) not met, pending; converter with
       controller 10.99 uW; msbstep at the five crossings (doc/crossings.md, fifth set).
   * - R20
     - The offset is subtracted after the DAC's range, so with a raw offset of +5 LSB codes 1019
       to 1023 are never output, and a negative offset loses codes at the bottom the same way.
     - low
     - None in the circuit. The README and the datasheet give the calibrated range,
       max(0, -offset) to 1023 - max(0, offset), with the measured offsets.
     - tests/test_model.py, offsets of +31 and -31 LSB with inputs at both ends and beyond
       full scale; the datasheet's range row from the adc runs' offsets.
   * - R21
     - cmp floats 79.0 mV above 0 at the end of power-down at slow (the review's pd run outside
       CI), against cmp_pd_rail's 60 mV, and the row runs at fast only.
     - low
     - Open: cmp is not yet pulled to 0 in power-down, and cmp_pd_rail still names fast only.
     - Not yet shown; the pd bench at tt, slow and fast comes with the pull-down.
   * - Case 1
     - In a long power-down the vref PMOS gates on the cut rail leak down and vref conducts to
       ground through the bottom plates' pull-downs.
     - high
     - The last gates before every vref PMOS take pd on the uncut vdd; vddl is discharged by an
       hv NMOS.
     - pd bench at fast (fails unless vddl is under 50 mV at the window's end).
   * - Case 2
     - valid only defined as 0 in reset: a slow monitor misses a pulse, and pd must clear code.
     - medium
     - valid is a level from the first calibrated code until pd; code changes only at f9; pd
       clears both at once.
     - tests/ctl_tb.sv; ctl_bench runs the user's sequence 19 times (capture while valid, then pd).
   * - Case 3
     - Datasheet: idle power at fast used the slow Liberty's leakage; pd during the vdd ramp
       unstated.
     - low
     - Idle table labelled the Liberty's case; pd must be high while vdd ramps.
     - Datasheet reading; no run.
