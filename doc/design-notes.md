# nowsar design notes

Every design failure met while building the converter, with its cause and fix, newest last. Runs are
ngspice runs of the schematic netlists with estimated wire loads, at tt unless a note says
otherwise.

## Drivers, timer and power-down

1. **Parameters named `ln` and `lp`.** Every `inv` with a channel length failed with "Formula()
   error ... Expression err: ln", because `ln` is ngspice's natural logarithm. The length parameters
   are now `lnm` and `lpm`.
2. **MSB stepping deck too slow.** A 1.2 us run of the twelve MSB drivers, timer, reservoirs and
   arrays took 3 min 6 s, because the 0.1 ns print step also capped the time step (12,589 points).
   The print step is now 2 ns.
3. **"Timestep too small ... trouble with node vref"** once the step could grow. The step grown over
   a quiet stretch was cut at the next edge by far too much for the truncation error at vref. Other
   methods, maxord 2, a looser reltol and plain decoupling capacitors (ruling out the cap_cmim's
   55 mohm) failed alike. The benches that switch the arrays set `trtol=1` (2,656 points, 87 s for
   the same 1.2 us).
4. **Step timer too fast.** The first delay (NMOS 0.15/2 um into a 4 x 4 um cap_cmim) gave 1 to 2 ns
   instead of about 12 ns, so all three phases opened together. The long NMOS carries about 7 uA,
   not 2. L = 6 um and a 5 x 5 um capacitor give 8 ns and 10 ns for the two steps.
5. **Too many driver devices.** A four-way driver for each half, with its own latch and decode, came
   to about 70 devices (840 in all) and set the run time of every converter bench. The two halves
   that one DAC bit moves (P's A half, N's B half) have complementary states and the same moving
   condition, so msbdrv drives them from one decode, about 50 devices a half.
6. **Latch and rail released together.** One signal released the cut rail's header and the drivers'
   power-down, so a driver's state latch held while its rail was still rising and could keep a wrong
   rest level. pdctl now orders the wake. The header turns on, the drivers leave power-down about
   3 ns later, and the reservoirs divide and the clamps open about 6 ns later. Entry runs the other
   way.
7. **Slow collapse of the cut rail.** In power-down vddl discharged only by leakage, over
   microseconds, so the vref switches' state depended on how long the bench waited. The gates that
   hold the vref and ground switches now sit on vdd, where inputs at 0 hold the vref PMOS off and
   the ground NMOS on however far vddl falls. An sg13_hv NMOS discharges vddl as soon as the header
   opens.

## Sampler and comparator

8. **Held top plate dragged down at the end of a track.** The boost capacitor's bottom was pulled to
   vss as soon as en fell, while the switch gate was still high, so the input was briefly shorted to
   vss and the held plate fell by 2 to 4 mV (up to 100 mV with a slower gate fall). bootsw releases
   the bottom through two hv NMOS in series (MCN on enb, MCN2 on gl = NOT g), only once the gate is
   low.
9. **Comparator repeated its last decision.** The NAND SR latch loaded xp and xn unequally,
   depending on its state, and tipped close decisions toward the previous one. Two inverters a side
   now sit between xp/xn and the latch.
10. **No headroom for the input pair at slow.** At ss, -40 C the lv NMOS threshold at L = 0.13 um is
    0.53 V against input common modes down to 0.54 V. L = 0.2 um brings it to 0.47 V.

## The whole converter

11. **Calibration read below a zero input.** The first whole adc run (no mismatch) gave calibration
    raw codes of 510 and a residual offset of +1 LSB (512 converted as 513). The sampler bench
    cleared the topp-topn short (cal_zero_mv -0.21 mV, +0.25 mV with two halves in series, both near
    0.1 LSB). Without mismatch the comparator is exactly symmetric, so the solver's rounding sets
    calibration decisions, and no circuit was changed. After note 12 the same circuit gave raw codes
    of 511 and converted 512 as 512. With mismatch (seeds 1 to 5) every completed run holds the
    offset within +-1 LSB.
12. **Gain 0.27 % low.** Codes were drawn toward midscale (+2 LSB at 64, 0 at 960). Cd had been
    sized at 1.5 fF/um^2 (7.2 x 7.2 um as 78 fF), but the kit gives 64.9 fF, so the input was
    sampled on Cd + Cpar = 107 fF instead of 9 Cu = 126 fF. Bench cpar now measures Cu, Cpar and Cd
    at each corner and prints the gain error. Cd is 7.82 x 7.82 um (79.0 fF) against Cpar = 46.9 fF
    at tt.
13. **A run read its netlist twice.** In batch mode ngspice ran the transient again after .control
    with the co-simulator used up ("mismatched co-simulator counts"), and the power came from the
    wrong run. The control blocks end with quit.
14. **Measures on expressions failed.** `.meas ... par('...')` on currents gave "no such vector"
    under a restricted .save. The power is a B-source node, or the currents are combined in .meas
    param lines.
15. **A larger time step broke the runs.** With a 20 ns ceiling the adc run stopped at 17 us and
    dac_energy at 2.6 us. adc and pd keep 2 ns. dac_energy completes with 5 ns in 14 minutes (ratio
    0.480).
16. **The slow-corner converter runs stopped.** At slow (ss, 1.08 V, -40 C) the adc deck stopped 10
    or 20 ns after a falling clock edge that starts MSB steps, where stepgen's second and third
    phases switch the moving halves between the reservoirs (first at 1.93 us, node dp), and the
    mismatch samples failed their operating point. trtol 1 and 7, abstol 1e-10, rshunt 1e12, gmin
    1e-10, trap, maxord 1 and other capacitors in the comparator did not help, and the cause was not
    found. With reltol 3e-5 and rshunt 1e12 the run without mismatch completed in 44 minutes
    (code_error_lsb 1, residual_offset_lsb 0, t_first_code_us 10.35, power_uw 3.56), as did seeds 1,
    2, 3 and 5 (CI run 2). Seed 4 still stopped at 6.78 us. Note 26 replaced these options.

## Second cut: run time, power-down order, review R9 to R13

"4 us at tt" is the adc deck's first 4 us without mismatch (`make speed`). Its seconds come from a
shared machine, so only the time points compare exactly.

17. **Where a converter run spent its time.** 4 us at tt took 8,147 points and 204.6 s (25 ms a
    point). ngspice's accounting of 1.5 us (rusage all) put 24.2 of 30.5 s in loading the 873 PSP
    devices (528 in msbdrv) and 4.1 s in factoring the matrix. After notes 18 to 21, 4 us at tt took
    8,449 points and 108 to 120 s (13 to 14 ms a point).
18. **msbdrv kept state and made before it broke (R10).** Each pair latched its level and decoded
    the timer itself (88 devices a pair), and with timing set by unequal gate paths a switch closed
    at q2 and q3 before the one it replaced had opened. The controller now gives a move flag per
    pair (mv_p, mv_n). stepgen makes the phase lines once, each enabled only when the one before it
    has ended. The pair has a tri-state output stage (h = !(mv & nf)), 36 devices a pair. msbstep at
    slow gives shoot_fc 0.00046 fC (build/msb6).
19. **A moving half glitched at the start of its window.** About 90 uA flowed for 1 ns from a C8
    half into ground as its step began (msbstep at slow, build/msb5). go and mv change at the same
    edge, and the B half's data gate turned one gate after go while its PMOS enable turned off two
    gates after mv. go now passes two more inverters (0.4 um channel) to the data gates.
20. **The first shoot-through figure counted charge that never left a rail.** msbstep read 34.8 fC
    at the half's end of each path (build/msb3) and 19.9 fC at the rail's end (build/msb4), because
    each path's inner node takes about 10 fC that only one end sees. tools/msb_figures.py now counts
    what flows the same way at both ends (0.00046 fC).
21. **The other drivers' device counts.** lsbdrv is now a NOR gate on vref (4 devices, 8 before),
    trimdrv puts pd, d and its enable on its output stage (26, 38 before) and pdctl has no delay
    lines (24, 38 before). The LSB drivers no longer use the cut rail.
22. **The power-down order could not protect the comparator (R9).** The review asked the bottoms to
    fall only once the clamps had brought the plates near 0, but that cannot help. The bottoms' fall
    pushes a plate down by 0.55 V (287/521 of vref), so a plate clamped to 0 goes to -0.5 V while
    the comparator in reset holds dp and dn at vdd, 1.8 V across its input pair at 1.32 V. The
    comparator now runs on vddl, and dpd and the clamps follow the fall of vddl, so the bottoms move
    only once dp and dn are down. pdstress at fast gives 0.884, the worst device being the sampler's
    XNS (build/pds2).
23. **vref to ground at power-down entry (R11).** The vref gates in msbdrv and trimdrv ignored pd
    while pd turned the ground switches on (35 pC an entry). One data signal now drives both devices
    of each output stage, or pd sits in series with the vref path (lsbdrv, trimdrv).
24. **The comparator's latch had no state in power-down (R13).** On vddl every node is at 0 in
    power-down, and while the rail returns the drivers' power-down holds outp at 1 through a nand3.
    adc at tt gives cmp_pd_mv 0.0009 mV (build/v_tt).
25. **Calibration zero lost when cal fell before trk (R12).** enp = trk and not cal had one inverter
    of margin, so with cal early the input switches closed after the short had opened (45.5 mV at
    fast with 1 ns of skew, 4.0 mV at slow with 2 ns). ens is now a NOR latch, ens = trk and (cal or
    ens), with enp = trk and not ens, so only trk's fall ends the short. Calibration zero is
    -0.12 mV (slow) and -0.32 mV (fast) for skews of 0 to 4 ns, with the sampler at 62 devices. Note
    that the bench's 1 ns edges hide skews under about 0.5 ns.
26. **The stops were numerical, and a lower charge floor moves them off every converter run tried.**
    The second cut stopped too, at tt (reltol 1e-3) at 1.848 us and 1.931 us, at slow (reltol 3e-5)
    at 4.78 us, and msbstep at slow at 0.39 us. Every stop follows a long accepted step, at a gate
    on a slow input ramp or a latch's decision, and the step then falls to 1e-21 s. The default
    charge floor (1e-14 C) exceeds a minimum device's whole gate charge (about 1 fC), so most gates'
    truncation error went unchecked. On msbstep at slow, trap, a 1 ns ceiling, reltol 5e-5, abstol
    1e-14 with vntol 1e-7, rshunt 1e12, itl4 100, maxord 3 and 1 Gohm on msbdrv's inner nodes each
    stopped within 0.39 to 0.55 us. On the adc deck at tt, sparse and KLU, gmin 1e-15, a 0.5 ns
    ceiling, trtol 7 and a resistor for the delay's long NMOS did not help either. With reltol 1e-4
    and chgtol 5e-16, set in the configuration for every bench, the adc deck completed at slow, slow
    seed 4, tt and fast (runs X5, X5s4, X5t, X5f, 147,000 to 155,000 points, 40 to 43 minutes). The
    floor doubles the points (148,936 points and 2,387 s in run X5t, 73,405 and 1,020 s with the
    default floor in run full_tt) and is no cure. msbstep at slow completes with reltol 2e-4 and
    5e-16 but stops with 2e-16, completes with 5e-4 and 1e-16 but stops with 3e-16, and the crossing
    ss_passive_bcs stops with 5e-16.
27. **The step delays' NANDs took the late input at the wrong end of the stack.** msbstep at the
    crossing ss_passive_bcs stopped at 1.787 us (doc/crossings.md, failure 1). With the clock period
    scaled by 1 + k 3e-5 (k = 1 to 24), 5 of 24 copies stopped, 10 to 18 ns after a step edge, where
    a stepdly node n crosses its inverter's threshold and d rises into the bottom NMOS of nand2 xa2
    or xa5, whose inner node sat at vddl - Vt (0.62 to 0.73 V) in weak inversion. The delayed input
    (d1, d2) now drives the top NMOS and q1, q2 the bottom one, as in trimdrv's enable NAND (trkbd
    on top). Then 0 of the 24 stopped and the crossing completes (shoot_fc 2.9e-6 fC). The change
    does not cure the default floor, and the adc deck at tt (reltol 1e-3) still stops at 1.930 us as
    stepgen's first delay output starts to rise. Perturbed copies:

    | deck | variant | stopped |
    |---|---|---|
    | msbstep | default floor, with or without the change | 24 of 24 |
    | msbstep | default floor, poly resistor for the long NMOS | 6 of 6 |
    | msbstep | default floor, delay under 1 ns | 0 of 4 |
    | stepgen on 300 ohm and 2 pF | chgtol 1e-14, 5e-16, 1e-16 | 8, 3, 0 of 8 |
    | stepgen on 300 ohm and 2 pF | 0.3 ns ceiling (16,000 points against 4,500) | 0 |
    | stepgen on an ideal rail | default floor | 0 of 1 |

    On stepgen alone a Schmitt trigger output stage, itl4 50, trap, reltol 5e-5 or 3e-5 and rails of
    10 to 100 ohm or 10 to 30 pF did not help. The trigger is a long step that ends as a gate on a
    slow ramp starts to switch. A possible mechanism, not shown, is that ngspice's OSDI loader has
    no predicted start (MODEINITPRED). The adc run that stopped in CI run 3 (slow, seed 2, 23.09 us)
    stops again at 23.088 us as it was (132,488 points, 1,608 s). With the change it completes
    (158,965 points, 1,934 s) with codes 511, then 63 191 319 447 575 704 832 960, code error 1 LSB,
    residual offset -1 LSB and first code 10.35 us (tools/adc_figures.py). In CI run 4 all 16
    converter runs complete and meet dc_codes, residual_offset and first_code.
28. **An inverter-chain step delay did not make the default charge floor safe.** The default floor
    halves a run's points (first 4 us at tt, 9,168 against 17,024), so the delay was tried as six
    inverters of L = 2 um (8.5 ns at tt against the capacitor's 7.7 ns). With it stepgen alone
    passed 8 of 8 copies, msbstep at ss_passive_bcs 24 of 24 (3,930 points against 6,883), and adc
    at tt, slow and fast completed 4 us (9,168, 9,375 and 9,081 points). But msbstep stopped at
    ff_lv_hot (1.791 us) and ff_hv_cold (1.769 us), and adc at tt with reltol 1e-3 stopped at
    2.249 us, where the chain's last output was pushed 0.14 V below ground by the NAND's gate-drain
    charge. Five stages of 2.2 um with a minimum last inverter stopped at 0.701 us inside the chain.
    A slow ramp anywhere fails, so the capacitor delay and chgtol 5e-16 stayed (2026-12-23).

## The drawn core (layout/dac_core.py, layout/msbdrv.py)

Runs here are `signoff run signoff/dac.toml --only drc,lvs,pex` and `signoff sim` on the extracted
cdac and msbdrv (capacitance only), 2026-12-24.

29. **The drivers' size parameter has no layout.** msbdrv was one pair with a size k (4, 2, 1 for
    C8, C7, C6), but a drawn cell has one size. msbdrv is now the bank of six pairs
    (netlist/msbpair.sp), each device in one finger because a run's time follows the number of PSP
    devices (216 MOS, as in the schematic).
30. **Extracted device currents have no names.** signoff renumbers an extracted cell's devices, so
    msbstep's probes (@n.xm8p.xpa1...[ids]) would read nothing. msbstep holds the pairs from their
    schematic on the extracted arrays, and every other bench takes the extracted bank. The bank's
    90 to 110 fF on the timer's lines is therefore outside msbstep.
31. **Layout rule slips of the first drawing.** cdac had two Via4 0.21 um apart (V4.b asks 0.22), a
    doubled TopVia1 at the ring's corners (TV1.a) and a strap 0.3 um beside the MIM (MIM.e asks
    0.6). msbdrv had 0.165 um contacts (CntB.a1), Metal1 pads under 0.09 um^2 (M1.d) and tracks
    ending too near their via (V3.c1). Both cells now pass the kit's KLayout deck.
32. **The schematic's dummy overshot the extracted array.** With Cd = 8.03 x 8.03 um (84 fF) the
    extraction gave +0.70 % gain error at tt, because the top plate carries 66 fF of its own wiring
    and the spare unit's 14.6 fF, while the external Cpar is 16.8 fF. Cd is now 5.61 x 5.61 um,
    giving 0.0001 % at tt, -0.073 % at slow and +0.087 % at fast. The spread exceeds the schematic's
    (-0.048 / +0.057 %) because the wiring does not follow the MIM corner.
33. **A listed parent hid its drawn children.** adc at tt and fast gave codes 67 ... 957 for 64 ...
    960, where cpar predicted a gain error of 0.000 %. nowsar_analog was a listed cell, so signoff
    used the schematic cdac with the Cd chosen for the extracted one, 52 fF short, which is -0.67 %
    of the 7.6 pF top plate. nowsar_analog is no longer listed, and the adc, pd and pdstress decks
    include netlist/nowsar_analog.sp so that signoff supplies the extracted cdac and msbdrv
    (622 cap_cmim against 17). Codes are then 64 192 320 448 576 704 832 960 at tt, and code error
    1 LSB at fast (seeds 1 to 5).
34. **Coupling between the groups' bottom plates.** Metal3 tracks at 0.42 um pitch gave 2.05 pF
    between bottom plates of different groups (360 fF for b7a to b8a), and dac_energy rose from
    21.7 / 42.1 pJ to 39.7 / 69.2 pJ (step-wise / direct, ratio 0.573 against 0.516). At 0.7 um
    pitch it is 1.21 pF. The power at tt is 7.39 uW with the extracted core (4.18 uW on the
    schematic), under 12 uW.
35. **Two slow runs stopped on the extracted core.** In the first `.ci/run` after the drawing (clean
    clone of ea6d50a) adc at slow stopped for seed 2 at 5.242 us (26,166 points) and seed 1 at
    16.467 us (99,272 points), 6 to 11 ns after a rising clock edge. Both passed 17 us with a 1 ns
    ceiling (107,439 and 107,313 points, 1,836 and 1,774 s) and with 0.5 ns (120,518 and
    120,233 points). chgtol 1e-16, alone or with 1 ns, was stopped unfinished. The converter decks
    (adc, pd, pdstress) take 1 ns, the cheapest variant that passed.
36. **The 1 ns ceiling did not cure the slow corner.** In CI run 6 (clean clone of 9c16312) adc at
    slow stopped for seed 2 at 27.242 us (175,083 points) and seed 5 at 3.086 us (14,024 points),
    again 6 to 11 ns after a rising edge. Seeds 1, 3 and 4 completed (178,709, 179,269 and
    177,882 points). Seed 5 rerun with `.save all` to 3.1 us stops at the same 3.0856 us (20.06
    clock periods), in the first calibration conversion. The nodes that move most are the
    comparator's, dp and dn falling from 1.09 V to 0.23 and 0.24 V and xn and xp parting from 1.16 V
    to 0.62 and 0.78 V. The latch regenerating from a small input, not a step delay, is where this
    stop falls. The ceiling stayed (about 7 % more points), and dc_codes, residual_offset and
    first_code stayed pending.
37. **A 0.5 ns ceiling makes the latch stops rarer.** On slow seed 5 (2026-12-24) the 3.0856 us stop
    is the same with itl4 50 and 200, and `resume` runs on to 3.2 us. With sources replaying the
    controller the deck stops at 2.7775 us in the same phase of a decision (xn at 0.6 V, 8 ns after
    the strobe). The comparator alone never stopped (300 random decisions). The likely reading, not
    proven, is that the kit's PSP is compiled Verilog-A without voltage limiting, evaluated at the
    last iterate with no prediction. Counted on the replay deck to 3.09 us, reltol perturbed by up
    to 6 %:

    | step ceiling | stopped |
    |---|---|
    | 1 ns | 2 of 4 (restarted with reltol 1e-3, abstol 1e-9, chgtol 1e-14 or trap, stopped at 1.94 to 2.62 us) |
    | 0.5 ns | 1 of 12 |
    | 0.25 ns | 0 of 4, 1.2 times the time of 0.5 ns |

    The converter decks take 0.5 ns (about 12 % more time than 1 ns), because at 0.25 ns a CI run
    would take more than two hours. This lowers the rate of stops without ruling them out.
38. **The 0.5 ns ceiling did not fit CI.** The first CI with it did not end within two hours. Each
    clock period spent about 220 points at the ceiling on its quiet 110 ns. Of the rest, the falling
    clock edge took about 44 % and the rising edge about 25 %. The fix is a pacer (bench/pacer.inc),
    a sine and a cosine of period pp on 1 pF switched on 3.5 to 15.5 ns after each rising edge,
    which keeps the step under about pp/18 there and leaves it free elsewhere. Breakpoints were
    dropped because ngspice restarts the step at a tenth of the gap after each. Bridge edges of
    300 ps in place of 100 ps gave 23,217 points, so they are not the cause. Runs of the first 4 us
    at tt (2026-12-24):

    | variant | time points |
    |---|---|
    | 0.5 ns ceiling | 23,103 |
    | 2 ns ceiling (default) | 17,993 |
    | pacer 2.5 to 19.5 ns, pp = 7 ns, reltol 1e-4 | 23,090 |
    | pacer 4.5 to 13.5 ns, pp = 8 ns, reltol 1e-4 | 21,004 |
    | pacer 4.5 to 13.5 ns, pp = 8 ns, reltol 2e-4 | 17,319 (-25 % against the 0.5 ns ceiling) |

    reltol is 2e-4 for every bench (signoff/nowsar.toml, signoff/dac.toml), and pp = 5.5 ns keeps
    the window's step under 0.30 ns (median 0.20 ns), under which no replay of note 37 stopped. With
    reltol 2e-4 and the pp = 8 ns pacer, slow seed 5 passed 3.3 us (13,200 points). The chosen set
    was first run whole in CI run 7. The crossings were not rerun with it.
39. **pdstress at slow stopped outside the pacer's window.** In CI run 7 (clean clone of 2c22344)
    all 16 adc runs completed, but pdstress at slow stopped at 867.87 ns (node xdut.xcmp.dp),
    21.7 ns after the falling edge at 5.5 T, where the step was free to 2 ns. With a 0.5 ns or
    0.3 ns ceiling it completes (stress_ratio 0.776), so pdstress drops the pacer and caps the step
    at 0.3 ns (85 to 99 s a run in CI run 8, 66 s with the pacer in CI run 7). In CI run 8 (clean
    clone of 9767609) every run completed, with pd_entry_stress 0.833 / 0.776 / 0.884 at tt / slow /
    fast.

## Run time and the controller's power (R6, R14, R15)

The 6 us runs are the adc deck's first 6 us, rerun by hand from `signoff sim` run folders
(2026-12-25, extracted core).

40. **A converter run took 43 minutes on a tolerance that the bridges forced.** The adc run at tt in
    CI run 8 missed R6 (2,578 s, 157,731 points). Every XSPICE device forces trtol to 1, and chgtol
    5e-16 tightens the truncation test on every small node (30,594 points, 352 s in 6 us). Trials:

    | trial | result |
    |---|---|
    | `set xtrtol=7` alone | tt 17,320 points, 224 s. Slow stopped at 3.945 us in the step timer |
    | xtrtol 7 and the default floor | tt stopped at 2.085 us (3,251 points), 8 ns after the falling edge that starts a step |
    | as above, a 5.5 ns pacer while step is high | tt 13,231 points, 163 s. Slow stopped at 2.9998 us, seed 2 at 3.923 us |
    | as above, 11 ns pacer | tt stopped at 3.316 us |
    | pacers weighted by the comparator, step timer and clock nodes (bench/pace.inc) | slow seeds 2 and 5 completed. tt stopped at 4.310 us, 2.2 ns after a strobe, with a 0.19 ns step inside the decision |
    | as above, the comparator's pacer at 2 ns | whole runs completed at tt (61,916 points, 1,129 s) and at slow without mismatch and with seeds 1 to 4 (69,758 to 72,555 points) |
    | as above, pd at fast | stopped at 9.784 us, 14 ns after the falling edge that returns the MSBs, in the step timer's second delay |
    | configuration's options, msbstep at ss_lv_hot | stopped at 1.797 us, 28 ns after a step edge |

    The step timer's pacer now acts only while a delay node is in the middle half of the rail, and
    msbstep takes it too. The fix (bench/pacer.inc, adc and pd) is xtrtol 7, the default charge
    floor and the three pacers at 0.1 ns each. Side by side at tt, codes and calibration codes (511)
    agree, with 7.3623 uW against 7.3885 uW (-0.35 %) in 1,129 s against 2,354 s. With the
    clock-gated controller (note 41) tt took 69,522 points and 1,105 s (7.3524 uW), fast
    66,983 points and 1,055 s, and pd at fast 37,679 points and 568 s (86,771 points and 1,301 s in
    CI run 8). A run that stops outside the pacers still fails.
41. **The controller drew more than the analog blocks, and its power was not counted (R14).** With
    the activity of a wake, four calibrations and 40 conversions (tests/ctl_power_tb.sv) the routed
    controller drew 62.3 uW (68.6 uW at OpenSTA's default activity), all 78 flip-flops clocked at
    every edge through 17 buf_8 and 10 buf_16. tools/ctl_flow.sh now prints power_uw. Attempts
    (2026-12-25):

    | attempt | power | kept |
    |---|---|---|
    | the kit's clock-gating cell per register group, smallest clock buffers | 16.1 uW | no |
    | plain gates on clk, the edge counter gated from the falling-edge state | 7.55 uW | no, a register untimed |
    | as above, latches and a clock tree only on the two wide gated clocks | 6.11 uW | no, two registers untimed |
    | the edge counter itself as latches | 5.79 uW | no, timing loops |
    | a free-running Gray-coded edge counter | 6.27 uW | no |
    | as above, its two slow bits behind the kit's gating cells | 6.02 uW | yes |
    | the MSB dac registers clocked at the return only where set, through six gating cells on msb_clk | 6.13 uW | no, the gating cells drew 0.52 uW, their enables following cmp |
    | ph[1] behind a gating cell as well | 6.05 uW | no, its gating cell drew 0.24 uW, and ph[1] 0.26 uW less |
    | all four bits of ph behind gating cells | 6.32 uW | no, the four gating cells drew 0.92 uW, ph 0.45 uW less |
    | the code register on two gating cells of at most eight registers, without a clock tree | 6.10 uW | no, the gates, repair and hold buffers drew 0.14 uW more, the tree 0.05 uW less |
    | denser placement (utilization 60 %, density 0.80) | 6.03 uW | no, switching 1.90 uW against 1.89, since pin capacitance outweighs the wires |
    | the arithmetic's operands held at 0 from the rise of trk at f9 | 6.10 uW | no, the arithmetic drew 0.01 uW less and the hold buffers 0.11 uW more |
    | the MSB return through gating cells on a return clock of its own, the decision through plain gates | 6.01 uW | no, 12 nW less for 13 more cells in the DAC clocks and 0.13 uW more of hold buffers |

    OpenSTA left registers untimed where the counter was gated from the state it clocks. Each
    flip-flop costs about 62 fJ a pulse, the counter about 1.4 uW and the output flip-flops about
    1.5 uW. The project's 4 uW is not met (ctl_power stays pending), so the analog 7.35 uW and the
    controller come to 13.4 uW, over the specification's 12 uW. cmp must now hold from the decision
    to the next rising edge, because the gated DAC clocks take it through the low phase. A
    metastable decision after the falling edge would clock a DAC register with a glitch.
42. **The move flags left the controller after the dac bits (R15).** mv, an XOR of the dac flip-flop
    and its rising-edge copy, arrived 0.23 ns after go at slow. Each move flag is now a flip-flop
    beside its dac bit on the same gated clock, cleared at the rising edge (mv_dac_skew_ns
    0.014 ns).
43. **bench/ctrl_smoke.sp did not load.** Its controller instance lacked the six move-flag nodes. No
    configuration runs it, so nothing failed. Its comparator stand-in changed cmp during the low
    phase (code_errors 6). The nodes were added and the stand-in latches at each rising edge
    (code_errors 0).
50. **Seven more structures did not bring the controller to 4 uW.** The last seven rows of note
    41's table gave 6.01 to 6.32 uW, each a run of tools/ctl_flow.sh (routed netlist, the activity of
    tests/ctl_power_tb.sv, typical Liberty). The kept netlist gives 6.023 uW under `signoff sim
    signoff/nowsar.toml ctl_flow`, and the flow now prints its five largest groups of cells: ph
    1.256 uW, code 0.404, the logic that feeds code 0.373, the gating cells of ph 0.354 and mv_n
    0.306. The cause is what OpenSTA charges each clocked cell:

    - A flip-flop on clk whose data does not change costs 59 fJ a cycle (ph[1] with the activity of
      D and Q set to zero, 0.381 uW at 6.5 MHz). A lone sg13g2_dfrbpq_1 with still data is charged
      54 fJ a cycle, where the Liberty's CLK tables give 21 to 32 fJ for those states.
    - A pulse that changes the output costs about 100 fJ (mv_n[7] in the first of the seven, 66 nW
      at 0.63 MHz of pulses with RESET_B held still).
    - The kit's gating cell on clk costs 0.18 uW (ph_bit[2], whose enable changes four times a
      conversion), and more where its enable follows cmp.

    The edge index has 13 states, so it changes at least 14 bits a conversion. A bit that is not
    clocked every cycle needs a gating cell, because a plain gate whose enable comes from the
    register it clocks drops that enable's check (in a one-flip-flop case OpenSTA finds no path to
    the gate). ph and its gating cells drew 1.61 uW with two bits gated, 1.59 uW with three and
    1.73 uW with four, so gating more bits only moves the cost from the flip-flops to the gating
    cells. The MSB pairs change 12 registers a conversion, the code register takes 11 pulses, and the
    arithmetic settles twice, so our estimate for this structure at its best is about 4.5 uW. The
    flow also fails now when OpenSTA finds unclocked registers, unconstrained endpoints or loops at
    slow or fast.
56. **The step timer draws 43 % of the analog power (R19).** bench/power_shares.sp runs the adc
    bench's sequence on its own copy of nowsar_analog, with a zero-volt source in every block's
    vdd, vddl and vref pins, and prices each block's charge at the voltage of the source that
    delivers it (vddl's at vdd). `signoff sim signoff/nowsar.toml power_shares --corner tt
    --samples 0` (2026-12-25, extracted arrays and bank, other blocks schematic, 69,417 time points,
    1,334.7 s) gave, over the adc bench's eight conversions:

    | block | share |
    |---|---|
    | stepgen (vddl) | 3.193 uW |
    | MSB pairs from vref | 2.052 uW |
    | MSB pair logic (vdd and vddl) | 0.681 uW |
    | LSB drivers (vref and vdd) | 0.607 uW |
    | comparator (vddl) | 0.361 uW |
    | clkgen | 0.244 uW |
    | trim drivers (vref, vdd and vddl) | 0.156 uW |
    | sampler | 0.067 uW |
    | pdctl, reservoir, decoupling | -0.006, 0.005, -0.008 uW |
    | sum | 7.3523 uW |

    The sum equals the bench's own total from vdd and vref (7.3523 uW) and the adc bench's
    power_uw (7.3524 uW, note 40). pdctl's share is the difference of two means of 3.1 uA (its
    vdd pin and the vddl that it passes on), and it and the decoupling's are under 0.01 uW.
    The timer's 3.19 uW misses the timer_power row's 0.6 uW, which stays pending until the timer
    and its phase lines are rebuilt as design review R19 asks.
57. **Counted whole, step-wise charging costs more than it saves (R19).** dac_energy now also
    reads the step-wise copy's timer (stepgen's vddl) and pair logic (the bank's vdd and vddl), and
    the direct copy's drivers on a supply of their own. `signoff sim signoff/nowsar.toml dac_energy
    --corner tt` (2026-12-25, extracted arrays and bank, 34,523 time points, 15.0 minutes) gave over
    its eight conversions: vref 33.39 pJ step-wise against 60.17 pJ direct (ratio 0.555), a saving
    of 26.8 pJ, but the timer takes 51.26 pJ and the pair logic 10.79 pJ, against 1.11 pJ for the
    direct drivers. ratio_whole is 95.44 / 61.29 = 1.557 against the msb_energy_whole row's 0.8.
    At 500 kS/s the timer's and the logic's energies are 3.20 and 0.67 uW, as power_shares
    measures them (note 56). With today's vref energy the row needs the timer and the pair logic
    under 15.6 pJ for eight conversions, a quarter of today's 62.1 pJ. The row stays pending
    with timer_power.
58. **The direct copy's A halves took their gate charge from the stimulus.** In the first cut of
    ratio_whole the B halves' drivers were fed through inverters on the direct drivers' supply and
    the A halves straight from the 50 ohm sources, so half of the direct output stages' gate charge
    was not counted (e_drivers_pj 0.534, ratio_whole 1.5715). Each A half now takes its input
    through a second inverter on that supply, as every pair's decode is on the step-wise bank's
    supplies (e_drivers_pj 1.114, ratio_whole 1.5573, ratio 0.5549 against 0.5546).

## Step-wise charging that pays (R19)

59. **The phase lines swung every pair's reservoir switches.** ga1, ga2, ga1b and ga2b ran through
    the bank to the switch gates of all six pairs (16.8 um of NMOS on each of ga1 and ga2, 33.6 um
    of PMOS on each complement, 90 to 147 fF of extracted wire a line), so each of a conversion's
    four step sequences charged all of them, whichever pairs moved. Each pair now gates its own
    switches from its window (s1 = hb & ga1, s2 = hb & ga2, a NAND and an inverter on vdd), so a
    switch gate swings only when its pair steps, and each reservoir path is one device (NMOS 0.6*k um
    to r1, PMOS 1.2*k um to r2, the Ron of the former two in series). Only ga1, ga2 and nf remain,
    46.1, 48.5 and 53.9 fF extracted. `signoff sim signoff/nowsar.toml dac_energy --corner tt`
    (2026-12-25, extracted arrays and bank, 12.3 min) gives over its eight conversions e_timer_pj
    15.96 (51.26 before, note 57), e_pair_pj 15.73 (10.79), ratio 0.537 (0.555) and ratio_whole
    1.070 (1.557). The pair logic grew by the local gates and about 51 fF of wire a pair on their
    outputs, which run from the decode row's ends to the switches at both ends of the band.
60. **The step delays drew crossbar current.** A 0.15/6 um NMOS discharging a 5 x 5 um capacitor
    into a plain inverter held that inverter between its rails for several ns. The slow edge is now a
    PMOS ramp (0.15/6 um onto a 2 x 2 um cap_cmim) into an inverter with a 0.15/2 um PMOS, and an
    NMOS resets the node on the falling edge. Each phase is on for 9.05 ns at tt, 12.15 ns at slow
    and 6.88 ns at fast (the model bench's reading of msbstep, runs of 2026-12-25), so the three
    phases end well inside the 77 ns window at slow. In a scratch split of msbstep at tt (schematic
    pairs, the extracted line loads as lumped capacitors, eight sequences, not a project bench) the
    two delays took 0.58 pJ, the other timer logic 0.94 pJ and the three line buffers with their
    lines 1.86 pJ.
61. **Rows of few groups packed their bottom-plate tracks.** At a fixed 0.7 um pitch a row with two
    or three groups had its tracks side by side, where the coupling between groups is largest.
    Spread over 3.5 um, the extracted cdac (`signoff extract signoff/dac.toml`, 2026-12-25) had
    997 fF between different groups' bottom plates (1,217 fF at 0.7 um, 1.21 pF in note 34), but
    the midscale DNL moved by -0.14 LSB: dac_mm over 30 seeds gave -0.507 / -0.043 LSB against
    dac_dnl_drawn's +-0.5 (-0.371 / +0.093 at 0.7 um), since the C8 groups lost coupling that the
    weights had carried. At 2.0 um the same runs give 1,094 fF and -0.413 / +0.051 LSB, which is
    what layout/dac_core.py now draws. The rest of the coupling is mostly Metal5 plate to plate
    between neighbouring units.
62. **The converter's power after notes 59 to 61** (tracks at 3.5 um). `signoff sim signoff/nowsar.toml power_shares
    --corner tt --samples 0` (2026-12-25, 21.4 min) gives a sum of 5.267 uW: stepgen 0.991, MSB
    pairs from vref 1.891, MSB pair logic 0.987, LSB drivers 0.590, comparator 0.361, clkgen 0.244,
    trim drivers 0.149, sampler 0.067, the rest under 0.01 in magnitude. adc at tt (same day,
    20.4 min) gives power_uw 5.2674 and code_error_lsb 0. With the controller's 6.023 uW the
    converter draws 11.29 uW, under the specification's 12. The timer misses timer_power (0.6 uW)
    and the analog part power_analog (5.0 uW).

64. **The step timer did not reach 0.6 uW.** Five more structures were tried on stepgen alone
    after note 60, each measured with `signoff sim signoff/nowsar.toml dac_energy --corner tt`
    (2026-12-25, extracted arrays and bank, 9.0 to 10.1 min a run) and msbstep at tt and slow:

    | attempt | e_timer_pj | ratio_whole | shoot_fc tt / slow | last line falls at slow |
    |---|---|---|---|---|
    | notes 59 and 60 | 15.961 | 1.0696 | 0.0099 / 2.7e-6 fC | 25.3 ns |
    | A: delays reset in turn, lines interlocked | 14.286 | 1.0401 | 0.0102 / 2.75e-6 | 27.4 ns |
    | B: A with thick-oxide delays, narrower gates | 12.216 | 1.0081 | 0.0098 / 2.72e-6 | 39.1 ns |
    | C: B with p1 and p2 inside the select gates | 11.947 | 1.0021 | 0.0099 / 2.73e-6 | 39.5 ns |
    | D: C with 0.3 um select gates | 11.544 | 0.9951 | 0.0099 / 2.72e-6 | 39.7 ns |
    | E: D with narrower line drivers (kept) | 11.363 | 0.9918 | 0.0098 / 2.69e-6 | 39.6 ns |

    - A: about 4.7 pJ of the 15.9 went into gates that re-derived q2 and q3, delayed copies of p1
      and q2, and the three-inverter chains on the lines. Each delay now resets from the one
      before, and the lines interlock through a sense inverter each.
    - B: the ramp PMOS's gate charge was half of what was left in the delays. A 0.3/4 um
      sg13_hv_pmos took 33 fJ a step at tt against 54 fJ, but its delay spreads 2.2 times to slow
      (1.4 times for the thin device), so the steps are 8.4 ns at tt to stay near 19 ns at slow.
      vref takes about 0.4 pJ more, since the tt phases are 0.6 ns shorter (e_step_pj 31.17).
    - E: the adc deck at tt (`--samples 0`) converts with code error 0 and 4.98 uW (17.4 min).
      msbstep completes at the five crossings with msb_shoot met (0.69 fC at ff_lv_hot the
      largest). The last line falls 35.3 ns after the step at ss_passive_bcs (23.4 ns before),
      inside the 77 ns window.

    At tt the three lines alone take C V^2 = 7.95 pJ over dac_energy's 32 step sequences, 8.3 pJ
    with their buffers, of the 9.6 pJ that 0.6 uW allows, so the timing logic would need to fall
    from 2.9 to 1.3 pJ. The row needs lighter lines in the bank or charge recovery on them, and it
    stays pending with 11.36 pJ (0.71 uW) as its best figure.

65. **The pair logic is set by the bank's wiring.** A short deck of the extracted bank that steps
    one C8 pair forward and back took 0.36 and 0.38 pJ, where the schematic pair takes 0.19 pJ.
    h, hb, s1b and s2b each cross the 35 um band at 0.5 to 0.7 fF/um. Five drawings were measured
    with dac_energy at tt (2026-12-25, extracted arrays and bank, 11.1 to 14.6 min, 35,735 to
    36,147 points), each passing DRC and LVS:

    | attempt | e_pair_pj | e_step_pj | ratio | ratio_whole | MOS, msbdrv size |
    |---|---|---|---|---|---|
    | notes 59 and 60 | 15.73 | 30.77 | 0.5372 | 1.0696 | 264, 61.9 x 170.6 um |
    | 1: each half's output devices gated by their own NAND and NOR | 18.05 | 30.22 | 0.5277 | 1.108 | 360, 74.5 x 154.8 um |
    | 2: h and hb apart, go chain in the vdd well, data gates beside their stages | 14.30 | 30.85 | 0.5386 | 1.048 | 264, 58.5 x 170.6 um |
    | 3: 2 with half-width data and window gates | 14.00 | 30.86 | 0.5387 | 1.043 | same |
    | 4: 3 with the output devices outermost | 14.62 | 30.81 | 0.5379 | 1.055 | same |
    | 5: 4 with hb above the output track and h below (kept) | 14.07 | 30.72 | 0.5364 | 1.044 | same |

    - 1: without the series window devices a C8 pair's step takes 0.126 pJ on the schematic
      against 0.19 pJ, but the band grew 12.6 um wider and its new gate nets and longer crossings
      took more than the devices saved.
    - 2 and 3: each bottom plate gained 1.3 fF of track as the output devices moved inward, so
      e_step_pj rose. xhb at half width still turns the window off before a phase line rises
      (msb_shoot 0.0099 fC at tt, 2.7e-6 fC at slow).
    - 5: the order pdb, hb, outputs, h keeps h and hb apart and trims each bottom plate by 1.8 fF.
      adc at tt (`--samples 0`, 1,222 s, 71,625 points) converts with code error 0 at 5.17 uW with
      the timer of note 60.
    - Local phase gates on both sides of each band were not drawn: ga1 and ga2 would then cross
      all six bands, about 100 fF more a line, which would cost the timer about 9 pJ over eight
      conversions to save about 1.4 pJ of s1b and s2b wire.

    The pair logic stays at 0.88 uW against the 0.4 uW aimed for. That needs a floorplan in which
    h, hb and the local gates' outputs no longer cross the band, for example the decode split over
    two rows.

67. **The slow adc runs passed the 25-minute target.** In CI run 14 the adc deck at slow took 1,436
    to 1,631 s of analysis (81,678 to 84,778 points), against at most 1,462 s (77,101 to 80,528
    points) in CI run 12. The step timer's delay nodes are paced to a 0.1 ns step while they are in
    the middle half of the rail (bench/pacer.inc), and the thick-oxide ramps of note 64 stay there
    for about 19 ns at slow, twice as long as before, at each of the 36 step sequences of a run.
    The tt and fast runs are quicker than in CI run 12. A narrower pacer band for these ramps was
    not tried, so the target stays missed in the README's run-time section.

## The model (model/)

model/nowsar_model.py takes its parameters from decks that the bench runs at its own corner
(model/blocks.py).

44. **The first Ron deck never finished.** bench/model_ron.sp divided the drop by the load current
    in a B source, which is zero before the enable rises, and ngspice ran 13 minutes at slow without
    a step. The deck now measures both at the end of the track and divides after the run (3 s).
45. **The first DNL read missed the end codes.** On the calibrated transfer a +1 LSB offset clamps
    the top code to 1022, so code 1023 never appeared, and four of ten mismatch draws failed with
    missing codes. DNL and INL are read on the raw transfer.
46. **The agree bench's first transistor run had no controller.** ngspice lower-cases a deck, so the
    d_cosim file name in bench/ctrl_cosim.inc kept a literal $root and vvp could not open it.
    ngspice ran 342 s with a controller of no ports. The includes are now written out with the root
    in place, and "unable to open" and "mismatched XSPICE" lines count as failures.
47. **A higher switch Ron does not distort the differential sample.** The first sndr fault, a switch
    width of 0.6 um for 6 um, moved the SNDR by 0.01 dB with the model's slow Ron scaled by ten. Ron
    rises almost linearly (142 to 235 ohm over 0.1 to 1.1 V), which gives only even-order error that
    the two sides cancel. The planted fault is a 6 x 6 um boost capacitor (225 ohm at 0.1 V, 17 kohm
    at 1.1 V, 39.9 dB against 60.0 dB).
53. **The model's reservoirs did not follow msbstep.** After msbstep's two conversions at tt the
    transistors leave r1 and r2 at 474.4 and 681.9 mV (329.8 and 664.8 mV at wake), and the model
    gave 377.2 and 622.4 mV. It let every step settle and shared charge with the group capacitance
    alone. A rerun of msbstep at tt that saved the bottoms and phase lines shows each phase on for
    about 8 ns, too short for a rising half's step from r1 to r2. That path is two PMOS with their
    sources near r2 and the body on vdd, and the C8 half reached 424 mV while r2 stood at 648 mV.
    The falling halves leave more in r2 than the rising ones take, so r2 climbs, and r1 climbs after
    it. Each C8 bottom plate also carries 474 fF beside its 1864 fF to the top (188 fF to C7a's
    bottom, 100 fF to C8b's, 83 fF to substrate, extracted cdac), and the top plates track again
    during the return. The model now integrates C dv/dt = i through each phase's on-time, with the
    capacitance matrix of r1, r2, the top plates and the moving bottoms, the paths' current tables
    (model_paths, a DC sweep of msbpair at the corner) and the sampler's Ron during the return. With
    this alone the model gave 472.5 and 637.3 mV at tt: r2 was still 44.6 mV low.
54. **A reservoir is not one capacitance during a step.** One segment of R1 and two of R2 hold
    their bottoms on vref through the 1 um wake drivers. model_reservoir's admittance at 10 kHz and
    10 MHz gives 1.738 pF behind 2.64 kohm on r1 and 3.476 pF behind 1.32 kohm on r2 at tt (4.6 ns),
    so within an 8 ns phase r2 swings as if much smaller and recovers after it. In the probe run r2
    rose from 645 to 678 mV in the 50 ns after the return's last phase. With these branches in the
    model, msbstep's end levels at tt are 471.9 and 672.5 mV against 474.4 and 681.9 mV, 9.4 mV
    apart. Slow gives 386.2 and 711.6 mV against 382.0 and 720.9 mV (9.3 mV), and fast 479.4 and
    621.9 mV against 483.6 and 632.2 mV (10.4 mV, over the row's 10). A third attempt added the
    six pairs' load on each bus (74 fF on r1 and 120 fF on r2 at tt, their switches with a phase
    on) and moved r2 by less than 0.1 mV, so it was dropped. The model's r2 stays 9 to 10 mV low at
    every corner, most of it gained in the returns. In the probe run r2 rises 12 mV in the 1.5 ns
    after the return's last phase, where the wake segments alone give about 8 mV, so some charge
    still reaches r2 while the rising halves leave their r2 paths for vref.
55. **The sine's MSB energy ratio was optimistic.** With settled steps the model gave 0.390 for
    vref's MSB energy step-wise against direct at tt. Following the unsettled steps over the sine's
    first 256 conversions it gives 0.518, near dac_energy's 0.555 on the extracted array and bank,
    and the reservoirs move up to 167 mV from their wake levels (reservoir_droop_mv).

63. **The reservoir row is met with one switch a path.** After note 59 the transistors leave r2
    lower after msbstep (662.1 mV at tt against 681.9), since a single device a path passes less
    charge into r2 while the rising halves leave it. `signoff sim signoff/nowsar.toml model` at
    each corner (2026-12-25, 2.9 / 3.5 / 3.0 min) gives r1 and r2 of 472.9 and 662.1 mV on the
    transistors against 468.1 and 654.5 mV in the model at tt (model_reservoir_mv 7.63), 387.9 and
    697.1 against 387.2 and 689.9 at slow (7.16) and 478.9 and 627.7 against 474.2 and 619.5 at
    fast (8.21). The model's r2 is still the lower, by 7 to 8 mV.

66. **The reservoir row missed at fast with the faster step delays.** In CI run 14 the model bench
    gave model_reservoir_mv 8.21 mV at tt and 4.66 mV at slow, but 10.35 mV at fast (transistors
    484.4 and 666.3 mV, the model 478.5 and 655.9 mV), where note 63 had 8.21 mV. The thick-oxide
    delays of note 64 spread the phases from 18.8 ns at slow to 4.6 ns at fast (6.9 ns before), and
    in a 4.6 ns phase a rising half's step from r1 to r2 is far from settled, which the model's r2
    follows less closely. The row stands in signoff/pending with this figure after the three
    attempts of notes 53 and 54. A timer whose phases spread less over the corners would also help
    the row.

## The controller's cocotb bench (tests/ctl_bench)

48. **No tie from differing calibration codes.** The rounding cases (R7) found no offset giving four
    differing calibration codes with S = 2 at 0.4 LSB of noise, and stopped at S = -2 with 0.7 and
    1 LSB. Codes of two adjacent values sum to 4c + j (j = 1 to 3), never a multiple of 4, so S =
    sum - 2046 is never a tie, and a tie needs codes spread over three values. The search now also
    runs over noise draws (0.7 LSB), giving 11 such ties (S = +-2, +-6, +-10, +-122, +-126, -130)
    beside 18 ties of four equal codes.
49. **The logic fault was not caught in CI run 11.** tools/ctl_bench.sh exited 1 when a check
    failed, so under the planted fault (578 failures) signoff read no value and counted an error,
    which is no catch. Fix: with --report, the form that signoff runs, the runner exits 0 once its
    figures are printed and the row ctl_bench judges them. make check keeps the exit 1.
