# Implementation notes

Reasons and methods behind the netlists, benches, layout scripts and controller that are too long
for a comment beside the code. Design failures, with their causes and fixes, are in design-notes.md.

## Netlists, layout and gm/ID tables

### netlist/nowsar_analog.sp
- Departures from the plan's port lists, each for a written reason:
  - pdctl is a block of its own (the cut rail vddl, its hv header, and the power-down order read off
    that rail).
  - The sampler has a clr port (top plates to 0 in power-down, R8).
  - msbdrv, trimdrv and stepgen have a vddl port (their logic rail, cut in power-down, R5).
  - msbdrv drives the pair of halves that one dac bit moves (P's A and N's B half, or N's A and P's B
    half), and takes the controller's move flag and the timer's phase lines.
  - stepgen takes trk as the direction of a move.
  - The comparator runs on vddl and has a reset input (R9, R13).

### Project convention (bootsw.sp, comparator.sp, sampler.sp, inv.sp, gmid.sp)
- Junction areas on every MOS come from 0.30 um of diffusion beside the gate (the SG13G2 contact
  spacing), so as = ad = w*0.30u and ps = pd = 2*(w + 0.30u). It is now stated only by a short
  comment in netlist/inv.sp and by DIFF_UM in gmid/gmid.py.

### netlist/bootsw.sp
- MSW's overlap keeps the signal-dependent pedestal near 0.02 % of the input.
- bootsw_s: 2.4 kohm at slow on the two arrays (3.6 pF in series) gives tau = 8.9 ns.
- MXP is hv because at turn-on, before MIN takes cbn to the input, CB couples cbn (and x with it)
  about 0.3 V below vss, and an lv device from vdd would see 1.6 V at 1.32 V.
- Operation. Off (en = 0): the boost capacitor CB is charged to vdd (cbp at vdd through MCP, cbn at vss
  through MCN and MCN2) and the switch gate g is held at vss by MGD. Turn-on: MXA pulls x (the gate of
  MT) down to cbn, MT connects cbp to g, g lifts MIN, MIN connects cbn to the input, and g settles at
  vin + vdd * CB / (CB + Cg) while MXB holds x at cbn, so MT keeps |Vgs| = vdd. The switch sees a gate
  drive of about 0.9 vdd whatever the input, so Ron is nearly flat over 0.1 to 1.1 V. Turn-off: MGD
  pulls g down (through MT it also drains some of CB, which MCP refills).
- In power-down (en = 0, vdd on) the only lv device with vdd across it is the input inverter. The
  paths from vdd through cbp, g and x to vss are hv, with about 100 times less leakage than lv at ff,
  85 C.
- MSW's 340 ohm by hand includes the body effect at vin = 1.1 V, and it takes the minimum length.
- bootsw_s: Ron is ron_s_ohm of bench/sampler.sp with both plates at 0.6 V. A wider switch would only
  add top-plate capacitance and charge injection.
- MIN carries only CB's charge at turn-on. Being hv also spares it the dip of cbn below vss at turn-on.
- MCN is hv because in bootsw_s the input is a top plate, which dips below vss when the bottoms fall
  at power-down entry. MIN then pulls cbn below vss too, and an lv MCN would see vdd plus that dip.

### netlist/sampler.sp
- In power-down (trk = cal = 0, clr = 1) trkb is high, so of the input inverters only trkb's 0.3 um
  NMOS leaks.
- The top-plate clear is 3 kohm at ss, -40 C, so 7.2 pF is at 0 within one clock cycle, before the
  bottom plates fall. An lv clear would droop a held plate by 0.4 mV in 1.5 us at ff, 85 C.
- At trk's fall trkb rises first and holds enp at 0 while ens falls one gate later. The controller
  raises cal only while trk = 1 (at f11), and cal and trk leave two flops of the routed controller.
- In power-down (trk = cal = 0, clr = 1) calx is high with both NMOS off and ens is low with its series
  PMOS off, so the latch adds little leakage.

### netlist/comparator.sp
- The input pair carries 2.6 uA (ss), 5.3 uA (tt) and 8.3 uA (ff) a device at the integration operating
  point, 0.6 to 2.1 uA/um, moderate inversion (gm/ID 33, 23 and 19). Area 0.8 um^2 gives 4.4 mV sigma
  of Vth a device (kit: 3.9 mV*um), 6 mV for the pair. Input capacitance 4.8 fF while integrating.
- The integration capacitor is one 3 x 3 um cap_cmim a side, 14 fF. Each fF costs 2*vdd^2 = 2.9 fJ a
  decision at tt.
- Measured on the schematic (bench/comp_noise.sp, bench/comp_offset.sp): noise 0.16 to 0.28 mV rms
  (.noise estimate, ss to ff), offset sigma about 5 mV, decision 2.6 ns (ff) to 13 ns (ss, -40 C,
  0.54 V common mode) at 1 mV from the flip point, 91 fJ a decision from vdd at tt plus 3.9 fJ for the
  clock input (2.7 fF), and 8.4 nA from vdd with the clock held low at ff, 85 C, 1.32 V. The input
  capacitance (4.5 fF in reset, 10 fF after the decision) stays in the netlist.
- There is no static current. In reset the tail is off, and after a decision every path from vdd to vss
  has a device off.
- Energy is C*vdd^2 of the nodes that swing (dp, dn, one of xp and xn, the buffers and the latch),
  whatever the current. The tail sets only the speed and the input pair's gm/ID.
- The tail carries 27 uA/um at ss and 69 uA/um at ff in saturation (gm/ID tables). Latch NMOS threshold
  0.46 V at tt. Input pair Cgg about 1.6 fF/um from the tables, 4.5 fF measured at the gate.
- The integration capacitor is 12.6 fF at the bcs corner. The 28 fF on the node is ID*T/dV from
  comp_noise, and the noise estimate takes gamma = 0.75. What is left of the 0.6 mV target is for the
  latch's own noise, which the estimate leaves out.

### netlist/pdctl.sp
- The rail discharge XMD takes vddl to the sense threshold in 10 ns (fast) to 30 ns (slow). A wider
  device would only speed the entry, which waits on nothing but this. Its off leakage is tens of pA at
  ff, 85 C.
- The 2 pF decoupling lets the switching logic and the comparator draw their edge current from the
  cut rail, not through the header.
- The second cut's order, in full. wake is the controller's, 0 in power-down and set to 0 at once by
  pd. Entry (wake falls): the header opens and vddl falls, and the reservoir bottoms fall at once. Only
  once vddl is down (the comparator's nodes with it) do dpd and the drivers' collapsing decode put
  every bottom plate at 0, and the top-plate clamps and the reservoir top clamps close with them.
  Wake (wake rises): the header closes and vddl rises in a few ns, and the reservoir top clamps open
  at once. Once vddl is up, dpd falls (the drivers take their rest levels, the comparator's latch is
  released), then the reservoir bottoms divide and the top-plate clamps open. Design note 6 still
  gives the first cut's order with its 3 ns and 6 ns delays.
- The rail discharge leaves vddl at 0 well before the power-down current is read.

### netlist/stepgen.sp
- The timer drives three lines into the bank: ga1 and ga2 (the reservoir phases, swapped by dir) and
  nf (low from the final phase). Each pair gates its own switches from ga1 and ga2 with its window
  (design note 59), so the lines see only six local gates' inputs each.
- At the end of the window mv falls with trig and holds each pair at its level (h = 1) before q1 to q3
  fall.
- Each step delay resets from the one before, so q1, q2 and q3 fall in that order when trig falls.
- The two lines interlock. Each select gate is enabled only while the other line is sensed low (an
  inverter that switches at 0.57 V at tt, below the local gates' 0.59 V), so the reservoir phases
  never overlap whatever the skew of p1 and p2. nf waits for both lines to be sensed low, so every
  local switch is off before an output stage turns on.
- Each step delay is a thick-oxide PMOS ramp (0.3/4 um sg13_hv_pmos onto a 1.4 or 1.5 um square
  cap_cmim). The ramp drives one NMOS onto a node that the step has precharged, so no device conducts
  across the slow ramp. The thick-oxide device has less gate charge than a thin 0.15/6 um one, and its
  delay spreads 2.2 times from tt to slow (design note 64).
- The block has plain gates and no bias current.

### layout/dac_core.py
- Common centroid by point symmetry. The 512 sites form a 32 x 16 grid. Every site of the lower half
  (rows 0 to 7) has its mirror through the array's centre in the upper half, and both sites of a
  mirrored pair belong to one group. A linear gradient of the unit capacitance (oxide thickness,
  Metal5 or TopMetal1 thickness across the array) then shifts no group's sum against another's. C0 is
  a single unit and cannot be centred, so its mirror site holds the spare unit (512 - 511), tied to vss.
- Dispersed, interleaved groups. The 256 mirrored pairs are numbered m = 0 to 255, and m's bits are
  dealt to the site's coordinates finest first (bit 0 to x bit 0, bit 1 to y bit 0, bit 2 to x bit 1,
  and so on). A group is the set of m with the same number of trailing ones. C8 takes the even m (128
  pairs), C7 the m ending in 01 (64 pairs), and so on up to C1 (m = 127). C0 and the spare take
  m = 255. Each group is then a regular sub-lattice over the whole array, so second-order gradients and
  local defects fall on every group in proportion. The halves A and B of one MSB are split by the next
  bit of m, so they alternate row by row (C8, C6) or every second column (C7) and share one centroid.
- The dummy ring gives every active unit the same neighbours in Metal5, MIM and TopMetal1 (etch and
  CMP loading). Both plates are on vss, and LVS drops them as shorted devices.
- One TopMetal1 sheet over the active array forms the top plate and joins every unit's Vmim. Its edge
  lies 0.2 um inside the outer units' MIM (0.46 um beyond their Vmim, 0.42 um asked) and more than
  1.64 um (TopMetal1 space) from the ring's TopMetal1, which ties the dummies' top plates to vss through
  TopVia1. The sheet leaves the ring on the right through two ring sites left without MIM, as the port
  top, and carries Cd there.
- Each unit's Metal5 bottom plate drops through two Via4 at its left margin to a Metal4 stub of
  the same length for every unit, which crosses the row's Metal3 tracks (one per group present in that
  row, at 0.7 um pitch or more since design note 34, up from 0.42 um) and lands by Via3 on
  its group's track. The tracks run the full row to Metal4 collector buses left of the ring, one a
  net, which end in the ports at the bottom. A row with few groups spreads its tracks over 2.0 um, so
  neighbouring tracks of different groups stand farther apart (design note 61). The stubs and
  tracks lie under the Metal5 plates, which shield them from the top plate, so the routing capacitance to the top plate is alike per unit (the
  extraction shows what is left, and it adds to the weights).
- Ports are labelled on metal in the top cell. P and N use the same cell (N is its mirror image).

### layout/msbdrv.py
- Devices are the kit's PCells nmos and pmos (SG13_dev), made by PYTHON_EXE one at a time and written
  to build/layout/pcells afresh each run. Sizes are the schematic's, device for device.
- Each pair is one horizontal band: a PMOS row on top, an NMOS row below it, and between them a channel
  of horizontal Metal3 tracks, one a net. PMOS terminals drop to their track on vertical Metal2 stubs
  and NMOS terminals rise on Metal4 stubs (a via stack at the device), so the two rows' stubs never
  collide whatever their x and the track order. Series nodes of a stack (xa, ya, the NANDs' inner nodes) are short Metal1 bridges between neighbouring devices, and sources on vdd or vss run straight out
  in Metal1 to the row's tap strip. Gates are contacted beside the device (poly jog) on the channel
  side, so gate, source and drain stubs rise on three columns 0.51 um apart.
- In every band the A output stage and its reservoir switches sit at the left end, and
  the B stage at the right end, mirrored about the cell's centre line. The output devices are
  outermost, and each data gate (xga, xgb) stands beside its stage. The local phase gates stand at
  the decode's ends. Of the channel's tracks, hb runs just above the output track and h just below,
  so the two window nets, which swing apart, never lie side by side (design note 65). The A and B outputs share one
  1 um Metal3 track that leaves at the left and right edges, so the wires to the two arrays are mirror
  images (the extracted loads of a pair's two outputs agree within 1.5 %). The band of pair xKn is the
  band of xKp mirrored, so every left-edge output comes from a band's left half (bKap, bKbp) and every
  right-edge output from a right half (bKan, bKbn).
- Each row half has one NWell on vdd. The go chain's PMOS have their sources on vddl and their body
  on vdd, so they share that well, and their junctions stay reverse-biased when vddl falls in
  power-down. NWell ties are a strip
  along the top of each PMOS row and substrate ties a strip along the bottom of each NMOS row, so every
  diffusion is within 13 um of a tie (LU.a and LU.b ask for 20 um).
- Metal1 is used inside a device row, Metal2 for the PMOS stubs and the band's vdd and vss rails (over
  the tie strips), Metal3 for the channel tracks and the outputs, Metal4 for the NMOS stubs and the
  straps that carry the rails and the inputs across the bands (ports at the top and bottom edges).
  Tracks run from their strap to their farthest stub only, and the two tracks on each side of the
  output track are symmetric about the centre line. The straps sit in two fields of equal width, one
  each side, mirror images of each other, so the outputs cross the same strap geometry. Rails and
  reservoir lines are 1 um wide (about 0.5 mA peak for a C8 half). Metal5 and TopMetal1 are not used.

### gmid/gmid.py
- Each CSV holds gm/ID, ID/W, ft = gm / (2 pi Cgg), gm/gds, Vgs and Vth, where Cgg is the PSP model's
  intrinsic gate capacitance plus both overlap capacitances. Usage examples that argparse does not
  print: `python3 gmid/gmid.py --at lv_nmos tt 0.13 15` (one operating point, interpolated) and
  `--plot doc/gmid.png`.

## Benches

- bench/comp_noise.sp, the method. ngspice has no periodic noise analysis and its devices are
  silent in a transient, so the figure is an estimate, and the deck prints a line that says so.
  1. A transient of one strobe at zero differential input gives the integration window T, from the
     clock's rising edge (vdd/2) to the moment the latch takes over, taken as the mean of xp and xn
     falling 5 % of vdd. It also gives the level pend that dp and dn have reached then.
  2. The circuit is re-read with the clock held high, dp and dn held at the middle of their swing,
     (vdd + pend)/2, and xp and xn at vdd, through 0 V sources that sense the drain currents. This
     is the operating point of the integration phase, frozen. The holding resistors are 1 mohm and
     noiseless for this step and 1e15 ohm (open) in step 1.
  3. .noise gives the spectral density S(f) of the differential drain current i(dp) - i(dn), and
     gm = onoise/inoise at the lowest frequency (1 kHz).
  4. Integrating a current over a window T is a filter |H(f)| = T |sinc(pi f T)|, and the signal
     after it is gm vin T, so vn^2 = integral of S(f) sinc^2(pi f T) df / gm^2 from 1 kHz to 1 THz.
  Flicker noise below 1 kHz is left out, because the converter calibrates its offset at every
  wake-up and is awake well under 1 ms, so slower noise is part of the offset that calibration
  removes. The estimate covers the input pair and whatever else sends noise current into dp and dn
  while they integrate (the latch NMOS, just below threshold). The latch's noise during
  regeneration is not in it, which makes the estimate low. The input pair goes on integrating after
  T, which the window leaves out and which makes the estimate high.
- bench/comp_noise.sp, the hand check. At tt, 27 C and 1.2 V: gm = 123.7 uS at ID = 5.31 uA a side
  (gm/ID = 23), T = 1.956 ns, and the white part of S is (1.714 pA)^2/Hz = 2 * 4kT gamma gm with
  gamma = 0.72, the model's value in moderate inversion. White noise alone gives
  vn^2 = S/(2 T gm^2) = 4kT gamma/(gm T) = 1.658e-20 * 0.72/(123.7e-6 * 1.956e-9) = 4.9e-8 V^2,
  vn = 0.222 mV, and the deck prints 0.224 mV (the rest is flicker noise). At ff, 85 C and 1.32 V:
  gm = 154.3 uS, T = 1.204 ns, gamma = 0.75, 0.283 mV by hand and 0.284 mV printed. In terms of the
  design the figure is 4kT gamma/((gm/ID) Cint dV), with Cint = ID T/dV = 28 fF at ff.
- bench/comp_noise.sp, the cross-check, run once outside CI at ff. A transient of 200 strobes with
  the same white drain noise injected at dp and dn (trnoise current sources, 20 ps steps) decided
  outp = 1 in 87 of 200 at zero input and in 182 of 200 at +0.3 mV, which is 0.20 to 0.22 mV rms.
  The window T, which stops at the start of regeneration, makes the .noise estimate 30 to 40 % high
  for the input pair.
- bench/comp_noise.sp, the common mode. The inputs sit at 0.62 V, the top of the 0.54 to 0.62 V
  range, where the estimate is largest (ff: 0.281, 0.282 and 0.284 mV at 0.54, 0.58 and 0.62 V).
- bench/dac_mm.sp, why the one-side midscale DNL is the converter's. The switching moves the residue
  toward zero at every decision by the weight of the group set there, whichever way the decision
  went (C8 to C6 by moving one half down on one side and the other half up on the other side, C5 to
  C0 by moving the higher side down). With weights C8 to C0 (the gain 1/Ctot is common and drops
  out of DNL), the transition 511 to 512 is the first decision itself, at vin = 0 whatever the
  capacitors, and the transition 512 to 513 is the last decision after b9 = 1 and b8..b1 = 0, at
  vin ~ C8 - (C7 + ... + C0). So code 512 (and, mirrored, 511) is C8 - (C7 + ... + C0) wide. The mean
  code width, end point to end point (codes 1 to 1022 span 2 (C8 + ... + C0)), is
  Clsb = (C8 + ... + C0)/511. In the differential converter each unit of either side enters this sum
  exactly once (P's A half of C8 with N's B half, N's lower groups), so the one-side expression has
  the converter's sigma. The dummy Cd, the trim group's tracking and the top-plate parasitic change
  only the gain. The top plate's capacitance to vss returns through vss and is not counted.
- bench/ctrl_smoke.sp, the expected figures. The bench comparator sees the residue
  res = vin + vos - sum_k (dac_p[k] - dac_n[k]) 2^k (in LSB, LSB = 2.0 V/1024), the differential
  residue of the converter's switching, in which the decision for Ck moves the difference by
  vref Ck/(512 Cu) = 2^k LSB. With vos = 2.6 LSB an input at the centre of code k gives raw k + 3
  (k - 511.5 + 2.6 + 512 = k + 3.1). Calibration (vin = 0) reads raw 514 four times, so
  S = 4 * 514 - 2046 = 10 and the offset is (10 + 2) >>> 2 = 3, and every later code is k again.
  Expected: conversion 5 (the first calibrated) 512, conversion 6 64, conversion 7 960,
  conversion 8 (-520 LSB, below the range) raw 0 and code 0, conversion 9 (centre of code 1) raw 4
  and code 1.
- bench/ctrl_smoke.sp, the timing. T = 153.8 ns, rising edges at n T, falling at (n + 1/2) T. pd
  falls at 1.05 us, so the synchroniser's edges are F1 = 7.5 T and F2 = 8.5 T and the wake edge is
  F3 = 9.5 T. The code of conversion n comes at the falling edge F(68 + 13 (n - 5)) =
  (74.5 + 13 (n - 5)) T and is read half a cycle later. Conversion n tracks from F(55 + 13 (n - 5))
  to F(58 + 13 (n - 5)), and vin moves at 9.6 us + 2.0 us (n - 5), inside that window. The bench
  shows that the d_cosim model loads from $ROOT, that its ports come out in the documented order,
  that the wake-up and calibration run, and that the calibrated codes are right.
- bench/adc.sp, the timing. The clock rises at i T and falls at (i + 1/2) T. pd falls at 6.25 T, and
  the controller counts the falling edges after it: two synchroniser edges, then wake and track
  (edge 3), so conversion n (n = 0 to 3 are calibration) samples at falling edge 6 + 13 n, at
  (11.5 + 13 n) T. The input for conversion n is set at (3.5 + 13 n) T, five cycles after the
  sampling instant before it and three before its own track opens. The run ends at 181 T, past the
  sampling instant that follows the last conversion's code.
- bench/sampler.sp, the run. The sampler starts in power-down (clr = 1, every bottom plate at 0), is
  released at falling edge n = 0 and woken at n = 2 (A halves and C5 to C0 to vref). Seven
  conversions then sample at n = 6, 19, 32, 45, 63 and 76 (the seventh is cut in its track): +FS
  (code 1023), -FS (code 0), a calibration at +FS inputs (cal = 1 at n = 31, trk and cal fall
  together at n = 32, cal tskew earlier, decisions as for code 512), -FS with power-down entered
  after four decisions (clr = 1 at n = 50.25, bottoms to 0 at 51.25, release at 57, wake at 59),
  +FS, -FS, and +FS with power-down entered in the middle of its track (n = 87.5, trk falls with
  clr = 1, bottoms to 0 one cycle later). In that last entry the top plate, at 0 with its bottoms in
  the sampling state (287 of 512 units at vref), is pushed about 0.5 V below vss while its input
  sits at 1.1 V, the largest voltage across an input switch in the run. The run ends at n = 91. Full
  scale sets the largest input-to-top-plate voltages, and the calibration at full scale is the worst
  case for the short (topp and topn 1 V apart when it closes). The bottom plates are driven through
  100 ohm from PWL sources.
- bench/sampler.sp, the holding sampler. Its DC currents are the leakage that drains a held sample,
  largest at the side whose input sits at 0.1 V, where the off switch has Vgs = -0.1 V.
- bench/msbstep.sp, reading the path currents. PSP's ids is the channel current's magnitude and
  sdint the sign of its drain-source voltage, so the current into the drain terminal is
  ctype * sdint * ids (ctype +1 for NMOS, -1 for PMOS). At either end of a path, the current
  flowing from the rail toward the half is its negative. The rail's device has its source on the
  rail and the half's device its drain on the bottom plate.
- bench/pace.inc. A pacer's charges stay under reltol only while its weight w is above about 0.01,
  where the charge meets the floor. The weight is made by a B source, which loads nothing.
- bench/cpar.sp. At 1 MHz the off switches' resistance is negligible against the capacitors'
  reactance (about 23 kohm). The input is sampled on 511 Cu + Cd + Cpar - C3, which is 512 Cu when
  Cd + Cpar = 9 Cu.
- bench/cmim_mm.sp. At 1 MHz the kit's 55 mohm series resistance moves the reading by 2e-8
  relative, far below the 0.33 % asked for.
- bench/ctrl_cosim.inc. signoff gives the project's root as $ROOT, in the include and in the deck
  that includes it, and runs a private copy of the compiled controller.
- signoff/nowsar.toml. signoff orders the runs itself. In CI run 8 it started the 16 adc runs first,
  eight at a time, and pd (1,301 s, about half an adc run) when the first of the second eight ended.
- Makefile, make crossings. signoff sim refuses --samples 1 (it takes 0, or 2 or more), so
  comp_offset runs seeds 1 and 2, and the other benches run without mismatch. The target exits 1 if
  any run failed or missed a row, and its results go to doc/crossings.md by hand, failures too.

## Controller and scripts

### rtl/nowsar_ctrl.sv
- ph counts in Gray code, so one bit toggles at each rising edge, except at the wrap from f12 to f0
  where two toggle (13 is not a power of two).
- The two high bits of ph toggle only twice a conversion each and are clocked only then, through
  latch gates. The two low bits toggle at most rising edges and take clk itself.
- pd sets ph to PH_RELEASE (gray(8)), where it rests until the synchroniser releases. The
  synchroniser is clocked at f8 of each conversion, which is every falling edge while ph rests there.
- Registers whose data is settled before their clock pulse and holds through it are latches
  (trk, cmp_en, cal, wake and the LSB DAC bits), not flip-flops.

### flow/ctl/config.mk
- The controller synthesises to 50 flip-flops, 16 latches and about 400 gates.
- clk itself drives eight cells (the two low ph flip-flops and six gates), so it needs no tree.
- The global-routing adjustment of 0.3 cut routing to about a third of the time.
- The platform's own tracks miss the standard cells' grid (0.48 um in x, 0.42 um in y on Metal1 to
  Metal5), which made routing slow.

### flow/ctl/constraint.sdc
- The end of step is launched at a rising edge, every other output at a falling edge.
- The 5 ns output budget is out of the 77 ns that the DAC has to settle. Counted from the rising
  edge half a period after a falling launch, the required time is launch + 5 ns.

### tools/ctl_flow.sh (how its figures are made)
- The flow works in build/ctl_flow, emptied first, so nothing is reused from an earlier run. It
  uses at most NUM_CORES cores (default 2).
- Timing runs one OpenROAD session a corner with that corner's Liberty alone, the SDC (5 % early and
  late derates), propagated clocks, and parasitics extracted afresh by OpenRCX from the kit's rules.
- Activity comes from the routed netlist (6_final.v) simulated in Icarus with the kit's cell models
  (sg13g2_stdcell.v, sg13g2_udp.v) and tests/ctl_power_tb.sv: release of pd, the four calibration
  conversions, then 40 conversions at 500 kS/s of random inputs (seed 1), each code checked. OpenSTA
  reads the VCD of every net from the release on (read_vcd) and must annotate every pin.
- Besides the headline figures it prints per-corner setup_slack_slow_ns, setup_slack_fast_ns,
  hold_slack_slow_ns, hold_slack_fast_ns, leakage_slow_nw, leakage_typ_nw, leakage_fast_nw, the
  power parts power_internal_uw, power_switching_uw, power_leakage_uw and power_clock_uw (the clock
  network's share), and route_drc_violations and route_antenna_violations.
- It exits non-zero when a tool or a cell model is missing, a step of the flow fails, the gate-level
  run gives a wrong code or no VCD, or a figure can't be read.

### tools/ctl_tb.sh, tools/ctl_bench.sh, tools/ctl_reset.sh
- The defaults are rtl/nowsar_ctrl.sv, tests/cases/ctl_offset.txt and seed 1. Each works in
  $SIGNOFF_DIR when signoff runs it, else in build/ctl_tb, build/ctl_bench or build/ctl_reset.
- They exit 1 when a check fails, 2 when a tool is missing, and non-zero when the compile or the
  run fails or a figure is not printed. ctl_tb and ctl_bench print the first 20 failures.

### tests/ctl_tb.sv (method)
- The reference is written from the timing table, not from the RTL. Every expected output is a
  function of pd and of m, the number of falling edges since the release. Conversion n has f0 at
  F(7 + 13 (n - 1)) and f9 at F(16 + 13 (n - 1)).
- The comparator stand-in sets every raw code. Conversions 1 to 4 after each release take the four
  codes of a calibration case (ties of +-0.5 and +-1.5, saturation at +-31, +-31.5 and +-32). The
  later ones take 0, 1023, 512, 31, 992 and random codes.
- The bench checks:
  - every output bit 1 ns after every edge of the free-running clock and 1 ns before the next
  - the offset register against the case file and against the bench's own floor of a real quotient
  - ten strobes in every conversion
  - all outputs in their power-down state 0.5 ns after every change of pd
- Sequence: pd high for 2 to 12 half periods, with the clock gated off in every other case as
  clkgen does, then released at a random point of a half period. After four calibrations and nine
  conversions pd rises at a random point of the next conversion, so the next case must calibrate
  afresh. Before every third case a release is cut short by pd during calibration.

### tests/ctl_reset_tb.sv (sequence)
- All 56 output bits (the bench ports included) are looked at on every change and at each step,
  from the first assertion of pd on. Each bit that is ever x or z counts once (unknown_outputs).
- The steps are:
  - all inputs x from time 0, not judged
  - pd from x to 1 with clk and cmp x
  - pd = 1 with clk and cmp taking 0, 1, x and z at random times (200 steps)
  - clk stopped at 0 and pd released, three cycles with no edge
  - 200 cycles at 6.5 MHz with random cmp
  - pd again mid-conversion with clk and cmp x, 50 random steps, then release and run again

### tools/msb_figures.py
- A half at rest carries a standing leakage of a few nA through an off switch at 85 C. The window's
  end at 5 ns after the fall of step keeps that under 1 fC, however long the record.
- A half whose paths conduct one at a time passes no charge through: all its current goes into or
  out of its capacitor.

### tools/pd_figures.py
- vddl must be under 50 mV at the end of the power-down window. Above it, the drivers' gates still
  hold charge and the window's current is not the steady power-down current that a power-down of
  hundreds of microseconds sees (the case of a vref switch whose gate droops as its rail collapses).

### tools/stress.py
- stress.raw must hold every node that a terminal of a judged device touches. A missing file, a
  garbled rawfile, an instance with no device, a model of unknown rating or a missing node is an
  error (exit 1), never a smaller figure.

### tools/adc_figures.py
- Logic levels in adc.txt are read against half of the highest logic level (pd's). cmp_pd_mv is
  measured from the nearer rail, 0 or that level (design review R13).
