# nowsar design notes

Each design failure met while building the converter: what failed, its cause, its fix. Newest last.
Runs named here are ngspice runs of the schematic netlists (estimated wire loads), at tt unless said.

## Drivers, timer, power-down sequencing

1. **Gate subcircuit parameters named `ln`, `lp`.** Every instance of `inv` with a channel length
   failed with "Formula() error ... Expression err: ln". Cause: `ln` is ngspice's natural-log
   function, so a parameter of that name cannot be read in an expression. Fix: the length
   parameters are `lnm` and `lpm`.
2. **MSB stepping deck too slow.** A 1.2 us run of the twelve MSB drivers with the timer,
   reservoirs and both arrays took 3 min 6 s. Cause: the transient's print step of 0.1 ns also
   capped the time step (12,589 points for 1.2 us). Fix: print step 2 ns, so the step follows the
   edges only.
3. **"Timestep too small ... trouble with node vref"** once the time step could grow (print step
   1 or 2 ns, with gear, trap, maxord 2, or a looser reltol alike; also with plain capacitors in
   place of the vref decoupling, so not the cap_cmim's 55 mohm series resistor). Cause: the step
   grown over the quiet stretch is cut at the next switching edge by far too much for the truncation
   error at vref. Fix: `trtol=1` in the benches that switch the arrays (2,656 points, 87 s for the
   same 1.2 us).
4. **Step timer too fast.** The first step delay (NMOS 0.15/2 um into a 4 x 4 um cap_cmim) gave
   1 to 2 ns instead of about 12 ns, so all three phases opened together. Cause: the long NMOS
   carries about 7 uA, not 2. Fix: L = 6 um and a 5 x 5 um timing capacitor: 8 ns and 10 ns for the
   two steps at tt.
5. **Driver device count.** One four-way driver a half, with its own latch and decode, came to about
   70 devices, 840 for the twelve halves, which set the run time of every converter bench. Cause:
   the two halves that one DAC bit moves (P's A half and N's B half) have complementary states and
   the same moving condition, so their decode is the same. Fix: msbdrv drives that pair from one
   decode; about 50 devices a half.
6. **Latch and rail released together.** In the first power-down sequencing, the cut rail's header
   and the drivers' power-down were released by the same signal, so a driver's state latch was
   told to hold while its rail was still rising and could keep a wrong rest level. Fix: pdctl
   orders the wake: header on, then (about 3 ns) the drivers leave power-down, then (about 6 ns)
   the reservoirs divide and the top-plate clamps open; power-down entry runs the other way.
7. **The cut rail's collapse in power-down took microseconds** (its decoupling discharged only by
   leakage), so what the vref switches did during a long power-down would have depended on how long
   the bench waited. Fix: the gates that hold the vref and ground switches sit on the uncut vdd
   (their inputs at 0 hold the vref PMOS off and the ground NMOS on however far vddl has fallen),
   and an sg13_hv NMOS discharges vddl as soon as the header opens.

## Sampler and comparator

8. **Held top plate dragged down at the end of a track.** In the first bootstrapped switch, the boost
   capacitor's bottom was pulled to vss as soon as en fell, while the switch gate was still high: the
   input was shorted to vss through the switch's own driver and the source resistance, and the held
   top plate fell by 2 to 4 mV, up to 100 mV with a slower gate fall. Fix: two hv NMOS in series
   (MCN on enb, MCN2 on gl = NOT g), so the bottom is released only once the gate is low (bootsw).
9. **Comparator repeated its last decision.** With the StrongARM outputs feeding the NAND SR latch
   directly, the latch's input capacitance on each side depended on what it held, and the loads on
   xp and xn were unequal enough to tip close decisions toward the previous one. Fix: two inverters
   a side between xp/xn and the latch, so both sides see equal loads whatever the latch holds.
10. **No headroom for the input pair at slow.** At ss, -40 C the lv NMOS threshold at L = 0.13 um is
    0.53 V against input common modes down to 0.54 V. Fix: L = 0.2 um (threshold 0.47 V there).

## The whole converter

11. **Calibration read below a zero input.** The adc bench at tt without mismatch (schematic, first
    whole run) gave calibration raw codes of 510 while the centre of code 512 converted as 513 after
    calibration: a residual offset of +1 LSB, at the limit. Suspected cause: the topp-topn short is one
    bootstrapped switch whose driver follows topp, and at turn-off it refills its boost capacitor from
    topp alone. The sampler bench ruled it out: cal_zero_mv was -0.21 mV with the one switch and
    +0.25 mV with two bootstrapped halves in series, each driven from its own plate, both near 0.1 LSB,
    so the short was left as it is. Cause found instead: without mismatch the comparator is exactly
    symmetric and a calibration conversion's difference is exactly zero, so its decisions are set by
    the solver's rounding (the same circuit gave raw codes of 511 after the change of note 12, and the
    512 centre then converted as 512). No circuit change; with mismatch (seeds 1 to 5) every completed
    run holds the residual offset within +-1 LSB (README, results).
12. **Gain 0.27 % low.** The same run's codes were drawn toward midscale (+2 LSB at code 64, 0 at
    960). Cause: the dummy Cd had been sized from the cap_cmim's area at 1.5 fF/um^2 (7.2 x 7.2 um
    taken as 78 fF) and an estimated Cpar; the kit's cap_cmim of that size is 64.9 fF, so the input
    was sampled on Cd + Cpar = 107 fF instead of 9 Cu = 126 fF. Fix: bench cpar measures Cu, Cpar and Cd on the
    schematic at each corner and prints the gain error the dummy leaves; Cd is 7.82 x 7.82 um
    (79.0 fF) against Cpar = 46.9 fF at tt.
13. **A whole run read its netlist twice.** ngspice in batch mode ran the deck's transient again after
    the .control block, with the co-simulator already used up ("mismatched co-simulator counts"),
    so every run cost a second, useless analysis and the power measure came from the wrong one.
    Fix: the control blocks end with quit.
14. **Measures on expressions failed.** `.meas ... par('...')` on currents reported "no such vector"
    under a restricted .save. Fix: the benches make the power a B-source node or measure each
    current and combine the results in .meas param lines.
15. **A larger time step broke the runs.** Letting the step grow to 20 ns over the quiet stretches
    (.tran 10n ... 0 20n) stopped the adc run at 17 us and the dac_energy run at 2.6 us with
    "timestep too small" (tt). Fix: the adc and pd benches keep a 2 ns step ceiling; dac_energy runs
    with a 5 ns ceiling, which completes (ratio 0.480 at tt) in 14 minutes.
16. **The slow-corner converter runs stopped.** The adc deck at slow (ss, 1.08 V, -40 C) stopped with
    "timestep too small" 10 or 20 ns after a falling clock edge that starts MSB steps, where the
    stepgen's second and third phases switch all the moving halves between the reservoirs (the first
    stop at 1.93 us, in the first calibration conversion; ngspice named the comparator's node dp when
    it named a node), and the mismatch samples failed their operating point. Tried, each a run of
    the same deck without mismatch: trtol 1 and 7; abstol 1e-10; rshunt 1e12 alone; gmin 1e-10;
    method trap; gear with maxord 1 (ngspice itself crashed); a plain capacitor or a MOS capacitor in
    place of the comparator's cap_cmim, ruling out its 55 mohm series resistor. Each stopped at or
    near the same instants, or failed its operating point. Cause: not found; the stops move with any
    change of the numerics, so they look like the solver's, not the circuit's. Partial fix: at
    1.08 V the deck sets reltol 3e-5 and rshunt 1e12 before its run. The run without mismatch then
    completes (code_error_lsb 1, residual_offset_lsb 0, t_first_code_us 10.35, power_uw 3.56, 44
    minutes), and so do seeds 1, 2, 3 and 5 (CI run 2 of the README); seed 4 still stops at
    6.78 us with trouble at the comparator's node dp, the same instant in every run of it. Still
    open at the time; see note 26 for what replaced these deck options.

## Second cut: run time, power-down order, review of the first cut (R9 to R13)

Runs named "4 us at tt" are the adc deck's first 4 us at tt without mismatch (`make speed`), from
`signoff sim` on the schematic; their seconds are ngspice's "Total analysis time" on one core of a
machine running other simulations beside it, so only the time points compare exactly.

17. **Where a converter run spent its time.** 4 us at tt on the first cut: 8,147 time points,
    204.6 s (25 ms a point); ngspice's own accounting (rusage all, 1.5 us): 24.2 of 30.5 s in loading
    the devices, 4.1 s factoring the matrix. Cause: the PSP devices' evaluation, 873 of them, 528 in
    msbdrv. Fix: notes 18 to 21; 4 us at tt after them: 8,449 points, 108 to 120 s (13 to 14 ms a
    point) with the same options.
18. **msbdrv kept state and made before it broke (R10).** Each pair latched its settled level and
    decoded the timer's levels itself: 88 devices a pair, and at q2 and q3 a switch closed before the
    one it replaced had opened. Cause: the state lived in the driver, whose timing sat on gate delays
    of unequal paths. Fix: the controller, which knows which pair a bit moves, gives a move flag per
    pair (mv_p, mv_n, high from the falling edge to the next rising one); stepgen makes the phase
    lines once for all pairs, each enabled only when the one before it has ended (p2 waits for p1, nf
    for the buffered lines themselves); the pair has a tri-state output stage (h = !(mv & nf)) and
    reservoir switches in series with the phase lines. 36 devices a pair. msbstep at slow: shoot_fc
    0.00046 fC (build/msb6).
19. **A moving half glitched toward its final level at the start of its window.** msbstep at slow
    showed about 90 uA for 1 ns from a C8 half into ground as its step began (build/msb5). Cause: the
    controller changes go and mv at the same edge, and the data gate of the B half turned one gate
    after go while its output stage's PMOS enable turned off two gates after mv. Fix: go reaches the
    data gates through two more inverters of 0.4 um channel (four and three gates against one and
    two).
20. **The first shoot-through figure counted charge that never left a rail.** msbstep's first
    figure, read at the half's end of each path, gave 34.8 fC (build/msb3); read at the rail's end,
    19.9 fC (build/msb4). Cause: each series path has an inner node that a closing switch charges
    or empties (about 10 fC on a C8 half's 12 um devices), which one end sees and the other does
    not. Fix: the deck records both ends of each path and tools/msb_figures.py counts what flows the
    same way at both (0.00046 fC). The change of nf and p2 made in between (note 18) was made on the
    first reading and kept: it makes the interlock independent of the buffers' delays.
21. **The other drivers' device counts.** lsbdrv is a NOR gate whose supply is vref (4 devices, 8
    before); trimdrv puts pd, d and its enable straight on its output stage (26, 38 before); pdctl has
    no delay lines (24 MOS as it stands after note 24, 38 before). The LSB drivers no longer use the
    cut rail at all; trimdrv keeps only its decode there.
22. **The power-down order could not protect the comparator (R9).** The first cut closed the
    top-plate clamps first and let the bottoms fall about 3 ns later; the review asked for the bottoms
    to wait until the clamps had brought the plates near 0. Cause, by hand: the bottoms' fall from
    the sampling state pushes a plate down by 287/521 of vref, 0.55 V, from wherever it is, so a
    plate clamped to 0 first goes to -0.5 V (the junctions stop it) while the comparator, in reset,
    holds dp and dn at vdd: 1.8 V across its input pair at 1.32 V. Waiting for the clamp cannot help.
    Fix: the comparator runs on the cut rail vddl, so its nodes are at 0 in power-down, and pdctl
    reads that rail: the drivers' power-down (dpd) and the clamps follow vddl's fall, so the bottoms
    move only once dp and dn are down. pdstress at fast: 0.884, the sampler's own XNS the worst
    device, the input pair below it (build/pds2).
23. **vref to ground at power-down entry (R11).** The first cut's vref gates in msbdrv and trimdrv
    did not take pd while pd turned the ground switches on (35 pC an entry, review of the first cut).
    Fix: in each output stage one data signal drives both the vref and the ground device, or pd sits
    in series with the vref path and beside the ground path (lsbdrv, trimdrv).
24. **The comparator's latch had no state in power-down (R13).** Fix: on vddl every node is at 0 in
    power-down; while the rail comes back, the drivers' power-down holds outp at 1 through a third
    input of its NAND (nand3), so the latch leaves power-down in a defined state. adc at tt:
    cmp_pd_mv 0.0009 mV (build/v_tt).
25. **Calibration zero lost when cal fell before trk (R12).** enp = trk and not cal had one inverter
    of margin: with cal falling early the input switches closed after the short had opened (45.5 mV
    at fast with 1 ns of skew, 4.0 mV at slow with 2 ns; the sampler bench's 1 ns edges hide skews
    under about 0.5 ns). Cause: the two enables were decoded from trk and cal directly. Fix: ens is a
    latch, ens = trk and (cal or ens), of two NOR gates, enp = trk and not ens: only trk's fall ends
    the short. Calibration zero -0.12 mV (slow) and -0.32 mV (fast) for skews of 0 to 4 ns, with the
    sampler's 62 devices.
26. **The stops were numerical, and one charge floor moves them off every converter run tried.**
    The second cut stopped too: the adc deck at tt with reltol 1e-3 at 1.848 us (the first strobe)
    and, after other changes, at 1.931 us (the q2 edge of the first MSB step); at slow with the first
    cut's reltol 3e-5 and rshunt at 4.78 us; msbstep at slow with reltol 1e-4 at 0.39 us, ngspice
    naming the bench node wake, which a constant source holds through 50 ohm. Every stop falls at a
    logic transition whose input ramps slowly (stepgen's delay inverters at q2 or q3) or at a latch's
    decision, after a long accepted step, and the step then falls to 1e-21 s, where the rounding of
    the devices' charges alone defeats Newton's test. Tried on msbstep at slow (reltol 1e-4), each
    stopping within 0.39 to 0.55 us: method trap; a 1 ns step ceiling; reltol 5e-5; abstol 1e-14 with
    vntol 1e-7; rshunt 1e12; itl4 100; maxord 3; 1 Gohm on every inner node of msbdrv's series
    switches; on the adc deck at tt with reltol 1e-3: sparse and KLU, gmin 1e-15, a 0.5 ns ceiling,
    trtol 7 (which changed no time point at all), a resistor in place of the delay's long NMOS. What
    completed: a lower chgtol, the charge floor of the truncation-error test (1e-14 C by default, more
    than the whole gate charge of a minimum device of this kit, about 1 fC, so the truncation error of
    most gates went unchecked). With reltol 1e-4 and chgtol 5e-16 the adc deck completed at slow
    without mismatch, at slow with seed 4 (which stopped in every run of the first cut), at tt and
    at fast: 147,000 to 155,000 time points, 40 to 43 minutes each with seven runs at once on eight
    cores (runs X5, X5s4, X5t, X5f). The floor is no cure: on msbstep at slow reltol 2e-4 completes
    with 5e-16 and stops with 2e-16, reltol 5e-4 completes with 1e-16 and stops with 3e-16, and the
    crossing ss_passive_bcs stops with 5e-16 (doc/crossings.md). Cause: numerical, as above; not
    found deeper. Kept: reltol 1e-4 and chgtol 5e-16 in the configuration for every corner and
    bench, no option in any deck. Cost: twice the time points of the default floor at tt (the whole
    adc deck without mismatch: 73,405 points, 1,020 s, with reltol 1e-4 and the default floor, run
    full_tt; 148,936 points, 2,387 s with these, run X5t, both while other runs shared the machine).

27. **Every stop fell where a step delay's output starts to switch; the delay NANDs took the late
    input at the wrong end of the stack.** What failed: msbstep at the crossing ss_passive_bcs stopped
    at 1.787 us (doc/crossings.md, failure 1). Runs: that deck with the clock period scaled by
    1 + k 3e-5 (k = 1 to 24, moving every edge by picoseconds, nothing else): 5 of 24 stopped, each
    10 to 18 ns after a step edge, where a stepdly node n crosses its output inverter's threshold
    (0.48 to 0.49 V) and d rises through 0.37 V into the bottom NMOS of nand2 xa2 or xa5, whose inner
    node sat at vddl - Vt (0.62 to 0.73 V) with both devices in weak inversion. The node ngspice
    names means nothing: "wake" in every stop, "step" once wake was driven without its 50 ohm, the
    first node of the list; at 1e-20 s every node fails the test. Fix: the delayed input (d1, d2)
    drives the top NMOS, next to the output, and q1, q2 (high long before) the bottom one, the usual
    order for a late input: the inner node is already at 0 when the delay ends, no charge sharing
    onto q2b, q3b, a faster edge; the same in trimdrv's enable NAND (trkbd on top). With it 0 of the
    same 24 decks stopped, and the crossing itself completes (shoot_fc 2.9e-6 fC; all five msbstep
    crossings met, doc/crossings.md, second set). What it does not cure: with the default charge
    floor every one of these decks still stops (24 of 24, with and without the change) at the first
    step delay, just as d starts to rise after an accepted step of 1.6 to 2 ns, and the adc deck at
    tt with reltol 1e-3 still stops at 1.930 us where stepgen's first delay output starts to rise
    after a 1.4 ns step. Reduced to stepgen alone on a rail of 300 ohm and 2 pF at ss_passive_bcs
    (one second a run, eight perturbed copies each): default floor 8 of 8 stop, chgtol 5e-16 3 of
    8, 1e-16 none; no cure from a Schmitt trigger as the delay's output stage, itl4 50, trap, reltol
    5e-5 or 3e-5, or a rail of 10 to 100 ohm or 10 to 30 pF; an ideal rail passed (one run); a
    0.3 ns step ceiling passes at 16,000 points against 4,500. On the whole msbstep deck with the
    default floor, a poly resistor in place of the long NMOS at the same delay stopped too (6 of 6
    perturbed copies); with a delay of under 1 ns it passed (4 of 4). Reading: a long accepted step that ends just as a gate
    on a slow ramp starts to switch is the trigger; that the step then falls to 1e-20 s without
    recovering is the solver's. ngspice's OSDI load routine (read in a recent copy of ngspice's
    source, not the installed build) evaluates every device at the last Newton iterate and has no
    branch for a predicted start (MODEINITPRED), with which ngspice's own device models begin each
    retried step; if that is the mechanism, every retry after a failed long step starts from the
    failed iterate. Not shown here: ngspice was not rebuilt to trace it.
    The converter run that stopped in CI run 3 (adc at slow, mismatch seed 2, at 23.09 us) stops
    again at 23.088 us when its run folder is rerun by hand as it was (132,488 points, 1,608 s), and
    completes with the change (158,965 points, 1,934 s; codes 511, then 63 191 319 447 575 704 832
    960; code error 1 LSB, residual offset -1 LSB, first code 10.35 us, from tools/adc_figures.py),
    both run side by side with two other runs on the machine. CI run 4 (README, results): all 16
    converter runs complete, and dc_codes, residual_offset and first_code are met at every corner
    and seed.

28. **The default charge floor with a step delay of inverters: not adopted.** Aim: the default floor
    (chgtol 1e-14) halves a converter run's time points (adc at tt, first 4 us: 9,168 points against
    17,024), if nothing stops without the lower floor. Since every stop with the default floor fell
    on the slow ramp of a step delay's node n (note 27), the delay was built as a chain of
    long-channel inverters, no capacitor: six of L = 2 um, W = 0.15 / 0.3 um give 8.5 ns at tt and
    slow, 12.6 ns at ss 1.08 V 85 C and 5.8 ns at ff 1.32 V -40 C (the capacitor delay: 7.7, 9.7,
    13.5 and 4.5 ns; stepgen alone on an ideal rail, one delay each). With the default floor:
    stepgen alone on 300 ohm and 2 pF, 0 of 8 perturbed copies stopped (the capacitor delay: 8 of 8);
    msbstep at ss_passive_bcs, 0 of 24 perturbed copies (3,930 points against 6,883 with chgtol
    5e-16); msbstep at slow, fast, ss_lv_hot and ff_passive_wcs completed; adc at tt, slow and fast
    completed their first 4 us (9,168, 9,375 and 9,081 points). But msbstep stopped at ff_lv_hot
    (1.791 us) and ff_hv_cold (1.769 us); the adc deck at tt with reltol 1e-3 stopped at 2.249 us, on
    the chain's last output rising into its NAND (pushed 0.14 V below ground by the NAND's
    gate-drain charge through a weak last stage); with five stages of 2.2 um and a minimum last
    inverter, msbstep at ss_passive_bcs stopped at 0.701 us inside the chain (c4 rising, c5 pushed
    0.15 V above vddl by the long devices' gate-drain charge). So a slow ramp anywhere, not the
    capacitor, is what the default floor does not survive; kept: the capacitor delay and chgtol
    5e-16 (runs in a scratch copy of the tree, 2026-12-23, schematic).

## The drawn core (layout/dac_core.py, layout/msbdrv.py)

Runs in this section: `signoff run signoff/dac.toml --only drc,lvs,pex` and `signoff sim` of the
benches named, on the extracted netlists of cdac and msbdrv (capacitance only), 2026-12-24.

29. **The drivers' size parameter has no layout.** msbdrv was one pair with a size parameter k (4, 2,
    1 for C8, C7, C6); a drawn cell has one size, and its extracted netlist takes no parameter. Fix:
    msbdrv is now the bank of the six pairs, one drawn cell beside the two arrays; the pair is
    netlist/msbpair.sp. The bank draws every device in one finger (the extracted netlist keeps each
    finger as a PSP device, and a run's time follows their number): 216 MOS, as in the schematic.
30. **Device currents have no names in an extracted netlist.** bench msbstep reads each path's
    current at its two devices (@n.xm8p.xpa1...[ids]); signoff renumbers the devices of an extracted
    cell, so those probes would read nothing. Fix: msbstep holds the six pairs from their schematic
    (msbpair, the same devices and decode as the drawn bank) on the extracted arrays; every other
    bench that holds the drivers takes the extracted bank. Left: the bank's wiring on the timer's
    lines (90 to 110 fF each on ga1, ga1b, ga2, ga2b, nf) is outside msbstep; it is inside the adc,
    pd, pdstress, pdshare and dac_energy runs.
31. **Layout rule slips of the first drawing.** cdac: two Via4 0.21 um apart (V4.b asks 0.22); the
    ring's TopVia1 placed twice at its corners, overlapping (TV1.a); the top-plate strap taller than
    the re-sized Cd, so its edge ran 0.3 um beside the MIM (MIM.e asks 0.6). msbdrv: contact corners
    snapped one by one, 0.165 um wide (CntB.a1); Metal1 landing pads of the 0.3 um devices under
    0.09 um^2 (M1.d); tracks that ended too near their via (V3.c1). Each fixed in the script; both
    cells now pass the kit's KLayout deck with no violation.
32. **The schematic's dummy overshot the extracted array.** With Cd = 8.03 x 8.03 um (84 fF, chosen
    against the schematic's 25 fF wire estimate) the first extraction gave a gain error of +0.70 % at
    tt (bench cpar): the extracted top plate carries 66 fF to vss of its own (the sheet's fringe to
    the dummy ring's TopMetal1, the sheet over the gaps between plates, the strap) and the spare
    unit's 14.6 fF, and the external Cpar is only 16.8 fF (sampler and comparator). Fix: Cd re-chosen
    on the extracted array, 5.61 x 5.61 um; cpar then gives 0.0001 % at tt, -0.073 % at slow and
    +0.087 % at fast. The spread is wider than the schematic's (-0.048 / +0.057 %) because the 66 fF
    of wiring does not follow the MIM's capacitance corner while 9 Cu does.
33. **A listed parent hid its drawn children.** The first converter runs after the drawing (adc at
    tt and fast) gave codes 67 ... 957 for 64 ... 960, a gain error of -0.67 %, where bench cpar
    predicted 0.000 %. Cause: nowsar_analog was a listed cell, so signoff took the whole converter
    from its schematic, with the schematic cdac (no wire loads any more) and a Cd already re-chosen
    for the extracted array: 52 fF short of 9 Cu - Cpar, which is -0.67 % of the 7.6 pF top plate.
    Fix: nowsar_analog is no longer a listed cell; the adc, pd and pdstress decks include
    netlist/nowsar_analog.sp themselves, and signoff supplies the extracted cdac and msbdrv inside
    it (622 cap_cmim in the run's cells file, against 17). Then: codes 64 192 320 448 576 704 832
    960 at tt, code error 1 LSB at fast for seeds 1 to 5.
34. **Coupling between the groups' bottom plates.** The first drawing put each row's Metal3 tracks
    at the minimum pitch (0.42 um) along the whole row: the extraction gave 2.05 pF between bottom
    plates of different groups (360 fF between b7a and b8a alone), which every step of a group
    charges, and bench dac_energy's energies rose from 21.7 / 42.1 pJ (schematic) to 39.7 / 69.2 pJ
    (step-wise / direct; ratio 0.573 against 0.516). Fix: tracks at 0.7 um pitch (0.5 um apart),
    the most that fits under a plate for six tracks: 1.21 pF. What is left is the plates' own sides
    and the stubs' crossings; the converter's power at tt is 7.39 uW with the extracted core
    (4.18 uW on the schematic with estimated wire loads), under the 12 uW of the power row.
35. **Two slow converter runs stopped again on the extracted core.** In the first `.ci/run` after
    the drawing (clean clone of ea6d50a, stopped by hand once this was seen), adc at slow stopped
    with "timestep too small" for seed 2 at 5.242 us (26,166 points) and seed 1 at 16.467 us
    (99,272 points); the six tt runs completed (codes within 1 LSB).
    Both stops lie 6 to 11 ns after a rising clock edge, the place of the earlier stops (notes 26 and
    27: a gate that starts to switch after a long step); the cause was not traced further. Each run
    folder was copied and rerun to 17 us in four variants, eight runs side by side: chgtol 1e-16;
    a time-step ceiling of 1 ns; of 0.5 ns; and 1 ns with chgtol 1e-16. With the 1 ns ceiling
    both ran through 17 us (107,439 and 107,313 points, 1,836 and 1,774 s; seed 1 had stopped at
    16.467 us with 99,272); with 0.5 ns too (120,518 and 120,233 points); the other two were stopped
    unfinished when these ended. Fix: the converter decks (adc, pd, pdstress) cap the time step at
    1 ns, the cheapest of the variants that passed.
36. **The 1 ns ceiling did not cure the slow corner.** CI run 6 (clean clone of 9c16312, with the
    ceiling): adc at slow stopped again for seed 2 at 27.242 us (175,083 points) and for seed 5 at
    3.086 us (14,024 points); seeds 1, 3 and 4 completed (178,709, 179,269 and 177,882 points), as
    did all tt and fast runs. Again 6 to 11 ns after a rising clock edge. So the ceiling moved the
    stops, as the charge floor did before (note 26), and did not remove them. Traced afterwards for
    seed 5 alone: its run folder rerun by hand with every node saved (`.save all`, to 3.1 us) stops
    at the same 3.0856 us and point (14,024). Over its last 40 points the nodes that move most are
    all in the comparator: the integration nodes dp and dn falling from 1.09 V to 0.23 and 0.24 V,
    the latch nodes xn and xp parting from 1.16 V to 0.62 and 0.78 V, the tail; steps of 0.2 to
    0.4 ns up to the stop. 3.086 us is 20.06 clock periods, just after a rising edge at which the
    comparator fires, in the first calibration conversion, whose residues are all small: this stop
    is the comparator's latch regenerating from a small input at slow, not a step delay. Seed 2's
    stop was not traced. No cure is in hand (none tried at the comparator yet); dc_codes,
    residual_offset and first_code stand in signoff/pending with their best figures.
    The ceiling stays: it let seed 1 through, and costs about 7 % of the points.
37. **The slow stops fall inside the latch's decision; a 0.5 ns ceiling makes them rarer.** Runs
    (2026-12-24, slow, seed 5, schematic with the extracted core; run folders of `signoff sim ... adc
    --corner slow --samples 5` copied and rerun by hand in a scratch folder, one thread each, not
    kept): the stop at 3.0856 us is the same with itl4 50 and 200, so it is not an iteration count,
    and there a `resume` from the stopped state runs on to 3.2 us. With the controller replaced by
    sources replaying its outputs (no co-simulation) the deck stops earlier, at 2.7775 us, in the
    same phase of a decision (xn at 0.6 V, where the buffer inverter behind it starts to switch, 8 ns
    after the strobe), with the sparse solver and with KLU alike, and there a `resume` stops again.
    The comparator alone, driven by the same waveforms or by 300 random decisions (ideal or through
    512 cap_cmim units), never stopped. A likely reading, not proven: the kit's PSP is compiled
    Verilog-A without voltage limiting, and ngspice's loader for compiled models (osdiload.c, read)
    evaluates them at the last iterate, with no prediction, so one iteration that diverges at a long
    step across the decision may leave every shorter step failing too, down to 1e-21 s. Counted on
    the replay deck to 3.09 us, the relative tolerance perturbed by up to 6 %: with the 1 ns ceiling
    2 of 4 runs stopped (and runs restarted with reltol 1e-3, abstol 1e-9, chgtol 1e-14 or trap
    stopped at 1.94 to 2.62 us); with 0.5 ns 1 of 12; with 0.25 ns 0 of 4, taking 1.2 times as long
    as with 0.5 ns. Fix: the converter decks (adc, pd, pdstress) cap the step at 0.5 ns, about 12 %
    more time than 1 ns on the replay deck; at 0.25 ns a CI run would take more than two hours
    (estimated from the time points). This lowers the rate of stops; it does not rule them out, and a
    run that stops is still a failed run.
    Not yet run: the whole slow set (seeds 1 to 5 and the run without mismatch) and `.ci/run` with the
    0.5 ns ceiling; dc_codes, residual_offset and first_code stay in signoff/pending until they have.
38. **The 0.5 ns ceiling did not fit CI, and most of it was spent where nothing happens.** The
    first CI of the 0.5 ns ceiling did not end within its two hours. Runs (2026-12-24, adc at tt
    without mismatch, first 4 us, `signoff sim ... --at tstop=4u` and copies of its run folder rerun
    by hand, one thread each, schematic with the extracted core; time points): 0.5 ns ceiling 23,103;
    2 ns (ngspice's default here) 17,993. In the 0.5 ns run every clock period spends about 220
    points at the ceiling on its quiet 110 ns; of the rest, the falling clock edge (the controller's
    outputs, the comparator's reset, the drivers' and the clock gate's logic, edges of 20 to 40 ps on
    nodes of a few fF) takes about 44 % and the rising edge about 25 %. The controller's bridge
    edges are not the cause: 300 ps in place of 100 ps gave 23,217 points. Fix, in two parts:
    - A pacer (bench/pacer.inc): two ideal sources, a sine and a cosine of period pp across their own
      1 pF, switched on by a pulse 3.5 to 15.5 ns after each rising clock edge. ngspice's
      truncation-error test holds their charges to reltol, so the step stays under about pp/18 there,
      and is the circuit's own elsewhere; nothing of it touches the converter. Breakpoints were
      tried first and dropped: ngspice restarts the step at a tenth of the gap after each one (a comb
      at 0.25 ns took about 20 points a ns on a two-element deck). A window of 2.5 to 19.5 ns with
      pp = 7 ns and reltol 1e-4 cost as much as the ceiling (23,090 points); 4.5 to 13.5 ns with
      pp = 8 ns took 21,004.
    - reltol 2e-4 in place of 1e-4, for every bench (signoff/nowsar.toml and signoff/dac.toml): with
      the 4.5 to 13.5 ns window, 17,319 points (-25 % against the 0.5 ns ceiling). The step of a
      smooth waveform grows as the cube root of reltol, so pp goes to 5.5 ns to keep the window's
      step under 0.30 ns (median 0.20 ns), the ceiling under which no replay of note 37 stopped.
    The slow seed-5 run that stopped at 3.0856 us (note 36) passed 3.3 us with reltol 2e-4 and the
    narrower pacer (pp = 8 ns; 13,200 points, run folder copied from `signoff sim ... --corner slow
    --samples 5`). The chosen set (pp = 5.5 ns, 3.5 to 15.5 ns, reltol 2e-4) was first run whole in
    CI run 7 (README, "Run time"). Not rerun with it: the crossings (doc/crossings.md, made with
    reltol 1e-4).
39. **pdstress at slow stopped outside the pacer's window.** CI run 7 (clean clone of 2c22344, the
    pacer and reltol 2e-4 of note 38): all 16 adc runs complete, but pdstress at slow stopped at
    867.87 ns ("timestep too small", node xdut.xcmp.dp), 21.7 ns after the falling edge at 5.5 T,
    where the bench's step edge moves MSB 7: outside the window, with steps up to the 2 ns default.
    Its run folder rerun by hand (2026-12-24, one thread each): as it stands, the same stop at the
    same time; with a 0.5 ns or a 0.3 ns ceiling over the whole run, complete, stress_ratio 0.776
    (as in CI run 6). Fix: pdstress drops the pacer and caps the step at 0.3 ns for its nine cycles
    (85 to 99 s a run in CI run 8, 66 s with the pacer in CI run 7); by hand, stress_ratio 0.833 /
    0.776 / 0.884 at tt / slow / fast, the figures of CI runs 6 and 7. The adc and pd decks keep the pacer: their runs completed in CI run 7.
    CI run 8 (clean clone of 9767609): every run complete, pd_entry_stress 0.833 / 0.776 / 0.884.

## Run time and the controller's power (R6, R14, R15)

Runs in this section: the adc deck's first 6 us, from run folders of `signoff sim ... adc --at
tstop=6u` copied and rerun by hand with one variant each (one thread a run, up to eight at once,
2026-12-25, extracted core), and whole `signoff sim` runs of the adc, pd and msbstep benches.

40. **A converter run took 43 minutes; most of its points were spent on a tolerance that the
    bridges forced.** What failed: the run-time targets of R6 (2,578 s and 157,731 points for the
    adc run at tt in CI run 8). Cause: every XSPICE device makes ngspice force trtol to 1 for the
    whole circuit, and chgtol 5e-16 (note 26) tightens the truncation test on every small node, so
    the step stays small on every edge: 30,594 points and 352 s in the first 6 us at tt. Trials,
    each a 6 us run:
    - `set xtrtol=7` (ngspice's own default) alone: 17,320 points, 224 s at tt; at slow it stopped
      at 3.945 us, inside the step timer's delays.
    - With the default floor too: 3,251 points, then a stop at 2.085 us at tt, 8 ns after the
      falling edge that starts a step. A pacer of 5.5 ns over the whole time that step is high let
      tt through (13,231 points, 163 s; with an 11 ns period it stopped at 3.316 us), but at slow
      the run stopped at 2.9998 us and seed 2 at 3.923 us, both on the clock's falling ramp: steps
      of 0.1, 0.2 and then 0.4 ns through clkgen's input gate.
    - Pacers with weights read from the converter's nodes (bench/pace.inc): the comparator from its
      strobe until xp and xn have parted, the step timer until its last delay has ended, the clock
      input while it is between the rails. Slow, seeds 2 and 5 complete; tt stopped at 4.310 us,
      2.2 ns after a strobe, with a 0.19 ns step inside the decision, so the comparator's pacer
      went to 2 ns (0.1 ns steps). Then 6 us at tt (and two copies with the clock period scaled by
      1 + 3e-5 k), slow, slow seed 1 and fast complete; whole runs at tt (61,916 points, 1,129 s)
      and at slow without mismatch and seeds 1 to 4 (69,758 to 72,555 points) complete.
    - The pd deck at fast with these stopped at 9.784 us, 14 ns after the falling edge that returns
      the MSBs after the second release: the step timer's second delay output rose through its
      nand in two steps of 0.25 ns (`.save all` replay of the run folder). The step timer's pacer
      now bounds the step to 0.1 ns only while either delay's capacitor node is in the middle half
      of the rail, where the output gate and the nand behind it switch.
    - msbstep at the crossing ss_lv_hot, with the configuration's options (reltol 2e-4 since note
      38, which the crossings had not run) stopped at 1.797 us, 28 ns after a step edge. msbstep
      takes the same step-timer pacer.
    Fix (bench/pacer.inc, in the adc and pd decks): xtrtol 7, the default charge floor, and the
    three pacers, 0.1 ns each. The other benches keep the configuration's options. Accuracy, tt
    without mismatch, both runs side by side with the same controller: codes 512, 64, 192, ...,
    960 and calibration codes 511 in both; power 7.3623 uW against 7.3885 uW (-0.35 %), 61,916
    points and 1,129 s against 157,731 points and 2,354 s. Whole runs with the fix and the
    clock-gated controller (note 41): tt 69,522 points, 1,105 s, the same codes, 7.3524 uW; fast
    66,983 points, 1,055 s; pd at fast 37,679 points, 568 s (86,771 and 1,301 s in CI run 8), its
    figures unchanged. A pacer lowers the rate of stops where it acts; a run that stops elsewhere is
    still a failed run, and the CI log is what counts them.
41. **The controller drew more than the analog blocks, and its power was not counted (R14).** The
    routed controller with the gate-level activity of a wake, four calibration conversions and 40
    conversions (tests/ctl_power_tb.sv, seed 1, typical Liberty) drew 62.3 uW (68.6 uW with
    OpenSTA's default activity): every one of its 78 flip-flops was clocked at every edge through a
    tree of 17 buf_8 and 10 buf_16. tools/ctl_flow.sh now prints power_uw from that run. Attempts,
    each a flow run of 2026-12-25:

    | attempt | power | kept |
    |---|---|---|
    | the kit's clock-gating cell per register group, raw for simulation only, smallest clock buffers | 16.1 uW | no |
    | plain gates on clk whose enables change at the opposite edge; the edge counter gated from the falling-edge state | 7.55 uW | no: a register left untimed |
    | as above, with latches and a clock tree only on the two wide gated clocks, no port buffers | 6.11 uW | no: two registers untimed |
    | the edge counter itself as latches | 5.79 uW | no: timing loops, mv_p[8] without a timing path |
    | a free-running Gray-coded edge counter, so that no gate enable closes a loop | 6.27 uW | no |
    | as above, its two slow bits behind the kit's gating cells | 6.02 uW | yes |

    The second to fourth attempts gated the edge counter from the state it clocks; OpenSTA broke those
    loops at clock arcs and left registers untimed, so they were dropped. What is left: each clocked
    flip-flop about 62 fJ a pulse in OpenSTA's count (about twice the Liberty's conditional
    clock-pin tables), the free-running counter about 1.4 uW, the output flip-flops that must switch
    every conversion (dac, mv, code) about 1.5 uW, and the gates and their buffers. Not met: the
    project's 4 uW (ctl_power stays pending, best figure 6.02 uW), so the analog 7.35 uW and the
    controller together come to 13.4 uW, over the specification's 12 uW.
    The change adds a contract on cmp: it must hold from the decision to the next rising edge,
    because the DAC's gated clocks take it through the low phase. The comparator's output latch holds
    it through reset; a decision later than the falling edge (metastable) would clock a DAC register
    with a glitch instead of registering a late bit.
42. **The move flags left the controller after the dac bits (R15).** mv was an XOR of the dac
    flip-flop and its rising-edge copy, so in the routed controller it arrived 0.23 ns after go at
    the slow corner. Fix: each move flag is a flip-flop beside its dac bit, on the same gated clock
    and from the same next value; an asynchronous clear ends it at the rising edge. ctl_flow prints
    mv_dac_skew_ns, 0.014 ns at slow.
43. **bench/ctrl_smoke.sp did not load.** Its controller instance lacked the six move-flag nodes
    that the controller gained in the second cut, and ngspice refused the deck; no configuration runs
    it, so nothing failed. Its comparator stand-in also changed cmp during the low phase, which the
    gated controller forbids (code_errors 6). Fix: the nodes added, and the stand-in latches at each
    rising edge (code_errors 0 with the old and the new controller).

## The model and its agreement with the transistors (model/)

We model the converter as the charge on its two top plates (model/nowsar_model.py): each bottom
plate's move since the sampling state moves its top plate by C_group / C_top, the comparator decides on
the difference less its offset with a fresh noise draw, and the controller's arithmetic makes the
codes. Its parameters come from decks that the bench runs at its own corner (model/blocks.py).

44. **The first Ron deck never finished.** bench/model_ron.sp first computed each switch's Ron in a
    B source, the drop over the load current; before the enable rises no current flows, the division
    is by zero, and ngspice ran 13 minutes at slow without a step. Fix: the deck reads both voltages
    with meas at the end of the track and divides after the run (3 s).
45. **The first DNL read missed the end codes.** It took the calibrated transfer; a positive offset
    of one LSB clamps the top code to 1022, so code 1023 never appeared and four of the ten mismatch
    draws failed with missing codes. Fix: DNL and INL are read on the raw transfer, which calibration
    only shifts.
46. **The agree bench's first transistor run had no controller.** ngspice lower-cases a deck, so
    the d_cosim file name in bench/ctrl_cosim.inc kept a literal $root, vvp could not open it, and
    ngspice went on with a controller of no ports (a warning, no error): 342 s and no code. Fix: the
    command writes the project's own includes out with the root in place, as signoff does, and counts
    "unable to open" and "mismatched XSPICE" lines as failures.
47. **A higher switch Ron does not distort the differential sample.** The first fault meant for the
    sndr row was a switch width slip (6 um typed 0.6 um). With the slow corner's Ron scaled by ten in
    the model, the SNDR moved by 0.01 dB: Ron rises about linearly with the input (142 to 235 ohm over
    0.1 to 1.1 V), and a linear rise gives only even-order error, which the two sides cancel. The fault
    planted instead is the boost capacitor drawn 6 x 6 um: bench/model_ron.sp then gives 225 ohm at
    0.1 V rising to 17 kohm at 1.1 V, and the model bench 39.9 dB against 60.0 dB.

## The controller's cocotb bench (tests/ctl_bench)

48. **No tie from differing calibration codes.** The bench's rounding cases (design review R7)
    searched comparator offsets for four calibration codes that differ and give S = 2, and found
    none with 0.4 LSB of comparator noise. With 0.7 and 1 LSB the search stopped at S = -2. Cause:
    each conversion's noise draw is fixed, so moving the offset moves the four codes nearly together
    and hardly changes their spread. Codes of two adjacent values c and c + 1 sum to 4c + j (j codes at c + 1,
    1 to 3), never a multiple of 4, so S = sum - 2046 is never a tie; a tie from differing codes
    needs a draw that spreads them over three values. Fix: the search runs over noise draws as well as offsets, at 0.7 LSB of
    noise at the input. The bench now has 11 such ties (S = +-2, +-6, +-10, +-122, +-126 and -130)
    beside the 18 ties of four equal codes.
49. **The logic fault was not caught in CI run 11.** tools/ctl_bench.sh exited 1 when a check
    failed, as tools/ctl_tb.sh does for make check; under the planted fault (578 failures) signoff
    therefore read no value from the bench and counted the run as an error, which is no catch.
    Fix: with --report (the form signoff/nowsar.toml runs) the runner exits 0 once the bench has run
    and printed its figures, and the row ctl_bench judges failures; make check keeps the exit 1.
