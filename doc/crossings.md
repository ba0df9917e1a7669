# nowsar at the crossings of the specification's ranges

Each block's shortest bench was run once, outside CI, at the crossings of its ranges (specification,
section 5). crossings/crossings.toml takes the converter's configuration (signoff/nowsar.toml) and
adds five corners, all with vref 1.0 V:

| corner | process | vdd | temp | res, cap | hbt |
|---|---|---|---|---|---|
| ff_lv_hot | ff | 1.08 V | 85 C | bcs | bcs |
| ss_lv_hot | ss | 1.08 V | 85 C | wcs | wcs |
| ff_hv_cold | ff | 1.32 V | -40 C | bcs | bcs |
| ss_passive_bcs | ss | 1.08 V | -40 C | bcs | wcs |
| ff_passive_wcs | ff | 1.32 V | 85 C | wcs | bcs |

Every row is judged at every crossing, although msb_shoot and cal_zero_skew name only the slow (and
fast) corners in signoff/nowsar.toml:

| bench | row | limit |
|---|---|---|
| comp_noise | comp_noise (vn_mv) | max 0.8 mV |
| sampler | switch_stress (stress_ratio) | max 1.0 |
| sampler | cal_zero_skew (cal_zero_mv) | within +-0.49 mV |
| msbstep | msb_shoot (shoot_fc) | max 5 fC |
| pdstress | pd_entry_stress (stress_ratio) | max 1.0 |
| comp_offset, cpar | none | reported only |

## First set

The first set was run on 2026-12-23 (17:52 to 18:02 UTC) from commit b75bfb1, with the `make
crossings` target corrected as below and no other change. All 30 runs (six benches, five corners)
ran on the schematic netlists of netlist/ with their estimated wire loads, and nothing was
extracted. signoff printed "Schematic of ..." for every run, the cpar, msbstep and pdstress decks
print "schematic netlists with estimated wire loads", and comp_noise notes that vn_mv is a .noise
estimate, not a periodic noise analysis. ngspice was ngspice-45 with the options of
signoff/nowsar.toml at the time (`method=gear reltol=1e-4 chgtol=5e-16`), one thread a run. The run
for bench B at corner C is

    signoff sim crossings/crossings.toml B --corner C [flags] --out build/crossings/B-C

with `--samples 2` for comp_offset (mismatch seeds 1 and 2), `--at tskew=0` for sampler and no flag
for the others (no mismatch). A script ran the target's commands, at most three ngspice runs at once
(comp_offset's two seeds count as two) in place of the target's one at a time. The times are each
`signoff sim`'s wall time (netlisting, ngspice, post script) on a machine shared with another
designer's simulations. The 30 runs sum to 1,365 s (22.7 min), and the set took 601 s (10.0 min) of
wall time.

**The target as it was did not run.** It passed `--samples 1` to every bench, which `signoff sim`
refuses (`SIGNOFF ERROR: --at takes NAME=VALUES, and --samples 0, or 2 or more`, tried once, at cpar
ff_lv_hot). Its `| tail -n 20` also hid the exit status, so the loop would have printed that error
30 times and ended with success. In the corrected Makefile comp_offset gets `--samples 2`, the
fewest that signoff takes (seed 1 cannot be asked for alone). The other benches get no `--samples`,
which would add mismatch runs beside the nominal one. sampler gets `--at tskew=0`, because
cal_zero_skew otherwise sweeps tskew over six values. The loop exits 1 if any run failed or missed a
row. The corrected target was checked with `make -n crossings` and was not itself run.

### comp_noise (max 0.8 mV)

| corner | t_int_ns | id_ua | gm_us | i_white_pa | pend (V) | t_edge (s) | t_end (s) | vn_mv | comp_noise | time |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_lv_hot | 1.6851 | 5.0365 | 102.16 | 1.6839 | 0.77696 | 5.5001e-09 | 7.1852e-09 | 0.28605 | met | 2.6 s |
| ss_lv_hot | 3.9723 | 2.5048 | 58.885 | 1.2326 | 0.72107 | 5.5001e-09 | 9.4724e-09 | 0.23833 | met | 2.2 s |
| ff_hv_cold | 1.072 | 10.21 | 230.53 | 2.2288 | 0.94632 | 5.5001e-09 | 6.5721e-09 | 0.20849 | met | 3.6 s |
| ss_passive_bcs | 3.5586 | 2.5999 | 84.751 | 1.2175 | 0.70424 | 5.5001e-09 | 9.0587e-09 | 0.17311 | met | 3.6 s |
| ff_passive_wcs | 1.3183 | 8.2781 | 154.28 | 2.1419 | 0.96956 | 5.5001e-09 | 6.8185e-09 | 0.27153 | met | 2.7 s |

### comp_offset (reported, seeds 1 and 2)

Every seed made its ten decisions at vos +- 1 mV right (dec_errors 0), so every vos_mv was printed.

| corner | seed | vos_mv | dec_errors | t_dec_ns | e_dec_fj | e_clk_fj | time (both seeds) |
|---|---|---|---|---|---|---|---|
| ff_lv_hot | 1 | 3.44483 | 0 | 3.8 | 78.0132 | 3.30066 | 58.2 s |
| ff_lv_hot | 2 | -2.45849 | 0 | 4.06 | 78.3862 | 3.3308 | |
| ss_lv_hot | 1 | 3.50342 | 0 | 9.3 | 75.7051 | 2.98789 | 47.5 s |
| ss_lv_hot | 2 | -1.83837 | 0 | 10.16 | 75.8657 | 3.01449 | |
| ff_hv_cold | 1 | 4.11864 | 0 | 2.48 | 106.714 | 4.99632 | 48.2 s |
| ff_hv_cold | 2 | -0.959473 | 0 | 2.56 | 106.897 | 5.04265 | |
| ss_passive_bcs | 1 | 4.04541 | 0 | 9.14 | 67.9555 | 2.94477 | 49.8 s |
| ss_passive_bcs | 2 | -0.607911 | 0 | 10.22 | 66.5964 | 2.9677 | |
| ff_passive_wcs | 1 | 3.7378 | 0 | 2.94 | 128.34 | 5.02347 | 39.2 s |
| ff_passive_wcs | 2 | -2.08252 | 0 | 3.08 | 129.691 | 5.07391 | |

### sampler (switch_stress max 1.0, cal_zero_skew +-0.49 mV, tskew = 0)

The worst device is read from post.log.

| corner | stress_ratio | switch_stress | cal_zero_mv | cal_zero_skew | stress_lv_v | stress_hv_v | worst device | time |
|---|---|---|---|---|---|---|---|---|
| ff_lv_hot | 0.8455 | met | -0.21312 | met | 1.395 | 2.0642 | xs.xbp.xmsw, vds 1.3950 V at 13.7161 us | 50.0 s |
| ss_lv_hot | 0.8309 | met | -0.13633 | met | 1.371 | 2.0966 | xs.xbp.xmsw, vds 1.3710 V at 13.7164 us | 51.3 s |
| ff_hv_cold | 0.9097 | met | -0.32253 | met | 1.501 | 2.2882 | xs.xns.xmpb, vds -1.5010 V at 9.7930 us | 49.0 s |
| ss_passive_bcs | 0.9481 | met | -0.12823 | met | 1.5644 | 2.0872 | xs.xbp.xmsw, vds 1.5644 V at 13.7164 us | 53.6 s |
| ff_passive_wcs | 0.8839 | met | -0.29274 | met | 1.4585 | 2.3131 | xs.xns.xmpb, vds -1.4585 V at 3.0238 us | 63.5 s |

The sampler's other figures, which no row reads:

| corner | ron_lo_ohm | ron_mid_ohm | ron_hi_ohm | ron_s_ohm | settle_mv | sample_err_mv | i_pd_na | i_pd_in_na | p_uw | i_hold_na | cpar_topp_ff | cpar_topn_ff |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_lv_hot | 149.01 | 174.67 | 206.16 | 1433.3 | 5.2622e-05 | 0.36881 | 8.9302 | 20.459 | 0.069449 | 0.68981 | 11.981 | 11.349 |
| ss_lv_hot | 164.31 | 199.1 | 242.33 | 2513.2 | 0.00011878 | 0.29399 | 0.16091 | 0.46142 | 0.052272 | 0.012635 | 12.441 | 11.78 |
| ff_hv_cold | 93.54 | 106.97 | 122.48 | 532.29 | 5.8941e-05 | 0.35465 | 0.30662 | 0.070902 | 0.087029 | 0.0017853 | 11.879 | 11.253 |
| ss_passive_bcs | 147.31 | 193.47 | 255.67 | 2771.8 | 7.2908e-05 | 0.35021 | 0.027568 | 0.00070591 | 0.049212 | 6.3052e-05 | 12.301 | 11.648 |
| ff_passive_wcs | 115.07 | 125.85 | 137.67 | 761.26 | 7.5751e-05 | 0.29922 | 10.525 | 20.465 | 0.1109 | 0.68981 | 11.981 | 11.349 |

### msbstep (max 5 fC)

| corner | shoot_fc | worst half | msb_shoot | time |
|---|---|---|---|---|
| ff_lv_hot | 31.9732 | 8pa | **missed** | 105.1 s |
| ss_lv_hot | 0.608622 | 8pa | met | 108.1 s |
| ff_hv_cold | 0.07423 | 8pa | met | 114.0 s |
| ss_passive_bcs | none, ngspice stopped at 1.787 us | | **not measured** | 59.9 s |
| ff_passive_wcs | 25.7167 | 8na | **missed** | 94.9 s |

### pdstress (max 1.0)

| corner | stress_ratio | pd_entry_stress | stress_lv_v | stress_hv_v | worst device (post.log) | time |
|---|---|---|---|---|---|---|
| ff_lv_hot | 0.735 | met | 1.2128 | 2.0668 | xdut.xsmp.xns.xmpb, vds -1.2128 V at 0.5387 us | 72.1 s |
| ss_lv_hot | 0.7565 | met | 1.2482 | 2.0983 | xdut.xsmp.xns.xmpb, vds -1.2482 V at 0.5388 us | 74.2 s |
| ff_hv_cold | 0.9105 | met | 1.5023 | 2.291 | xdut.xsmp.xns.xmpb, vds -1.5023 V at 0.5387 us | 68.7 s |
| ss_passive_bcs | 0.7758 | met | 1.2801 | 2.0895 | xdut.xsmp.xns.xmpb, vds -1.2801 V at 0.5389 us | 67.7 s |
| ff_passive_wcs | 0.8841 | met | 1.4588 | 2.3156 | xdut.xsmp.xns.xmpb, vds -1.4588 V at 0.5386 us | 62.3 s |

### cpar (reported)

| corner | ctop_ff | carr_ff | cu_ff | cpar_ff | cd_ff | cd_target_ff | gain_err_pct | vtop | varr | vu | time |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_lv_hot | 6585.4 | 6543.7 | 12.633 | 41.695 | 75.72 | 71.999 | 0.057527 | 24168 | 24322 | 1.2599e+07 | 3.7 s |
| ss_lv_hot | 7985 | 7943 | 15.333 | 42.013 | 92.368 | 95.986 | -0.046088 | 19932 | 20037 | 1.038e+07 | 3.7 s |
| ff_hv_cold | 6582.2 | 6540.7 | 12.627 | 41.496 | 75.686 | 72.148 | 0.054731 | 24179 | 24333 | 1.2604e+07 | 1.2 s |
| ss_passive_bcs | 6582.6 | 6540.7 | 12.627 | 41.843 | 75.686 | 71.801 | 0.060098 | 24178 | 24333 | 1.2604e+07 | 1.2 s |
| ff_passive_wcs | 7984.7 | 7943 | 15.333 | 41.679 | 92.368 | 96.321 | -0.050349 | 19932 | 20037 | 1.038e+07 | 3.1 s |

At the three 85 C corners (ff_lv_hot, ss_lv_hot, ff_passive_wcs) the cpar deck's operating point was
found only by the transient op, after "Warning: Dynamic gmin stepping failed", "Warning: True gmin
stepping failed" and "Warning: source stepping failed" ("Note: Transient op finished successfully").
At ss_passive_bcs dynamic gmin stepping completed, and at ff_hv_cold no stepping was needed. The .ac
figures were printed at all five.

### Failures and misses

1. **msbstep stopped at ss_passive_bcs** (build/crossings/msbstep-ss_passive_bcs) with `doAnalyses:
   TRAN:  Timestep too small; time = 1.78701e-06, timestep = 6.25e-21: trouble with node "wake"` and
   `run simulation(s) aborted`, so msb_shoot was not measured. The deck's own run.sp, rerun by hand
   with every node saved (build/crossings/_diag/msbstep-ss_passive_bcs, 58 s), stops at the same
   instant. wake sits at 1.0800 V throughout, a bench input held through 50 ohm by a constant
   source. The stop is 17.8 ns after the step edge at 11.5 T that moves the pairs back at the second
   conversion's track. There stepgen's first delay has ended (d1 high at 1779 ns) and its second is
   ending. The delay node xstp.xd2.n falls through the inverter's threshold (0.495 V, d2 at 0.366 V
   and rising), and nand2 xa5 (q2, d2) is about to end phase 2 (q3b still 1.083 V), with vddl at
   1.079 V. This matches design note 16 (stops 10 or 20 ns after an edge that starts MSB steps, at
   stepgen's second and third phases). With `option reltol=3e-5 rshunt=1e12` added before its run
   (note 16's partial fix for the adc deck at 1.08 V, which no deck sets now) the same run.sp
   completed in 9,962 points and 97 s, with shoot_fc = 0.000364797 fC from tools/msb_figures.py
   (build/crossings/_diag/msbstep-ss_passive_bcs-reltol3e-5). That is a diagnostic with other solver
   options, so the crossing row stays not measured.
2. **msb_shoot missed at ff_lv_hot**, 31.9732 fC against 5 fC (build/crossings/msbstep-ff_lv_hot).
   msbstep.txt shows static leakage, not an overlap at a step. For the worst half 8pa, 1.30 fC of
   the 31.97 falls within -2 to +40 ns of the eight rises of step and 30.67 fC elsewhere. Cycle by
   cycle the figure grows by 0.6 to 1.3 fC per 153.8 ns (4 to 8.5 nA) over all 28 cycles of the
   4.31 us record, with no jump at the steps.
   - While 8pa sits at vref (from 1.85 us on), its vref path carries about 1.4 fC in and its ground
     path 1.2 fC out in each quiet cycle, about 8 nA from vref to ground through the off ground
     path.
   - While it sits at ground (0.46 to 1.69 us), about 0.5 fC comes in through the off vref path and
     0.2 to 0.3 fC through the off r1 path each cycle, and about 1.0 fC leaves through the ground
     path.
   - In the post script's per-window table every C8 half that sits at vref loses about 1.24 fC a
     cycle through its ground path.

   The figure integrates whatever flows in and out of a half at once over the whole record, so at
   fast and hot it counts the off devices' leakage (about 4 to 8 nA a C8 half) as shoot-through. At
   ss_lv_hot (same supply and temperature, slow devices) the figure is 0.61 fC, at ff_hv_cold
   0.07 fC.
3. **msb_shoot missed at ff_passive_wcs**, 25.7167 fC against 5 fC
   (build/crossings/msbstep-ff_passive_wcs), for the same reason. For the worst half 8na, 1.04 fC
   falls within -2 to +40 ns of the step rises and 24.67 fC elsewhere, 0.7 to 1.3 fC per cycle (up
   to about 8 nA) for most of the record and 0.15 to 0.32 fC per cycle from 2.46 to 3.69 us. This
   corner is the specification's fast corner (ff, 1.32 V, 85 C) with res and cap wcs in place of
   bcs. msb_shoot names only the slow corner, so signoff run does not run it at fast, and it was not
   run at fast here.

Every other run held its row. comp_noise, switch_stress, cal_zero_skew and pd_entry_stress are met
at all five crossings. The closest to its limit is the sampler's stress_ratio at ss_passive_bcs,
0.9481 (xs.xbp.xmsw, vds 1.5644 V at 13.716 us, in the seventh conversion's power-down entry during
track).

### The shoot figure now counts one step window at a time

Misses 2 and 3 were the figure's, not the driver's. tools/msb_figures.py now integrates a half's
through-current over each step window alone (from a rise of step to 5 ns after its fall) and takes
the largest window, so a half's standing leakage adds only what flows in one window. The same runs'
records (msbstep.txt, not simulated again) read by the revised script:

| corner | shoot_fc, revised | msb_shoot |
|---|---|---|
| ff_lv_hot | 0.662695 | met |
| ss_lv_hot | 0.0121184 | met |
| ff_hv_cold | 0.00174518 | met |
| ss_passive_bcs | none, the run stopped (failure 1) | not measured |
| ff_passive_wcs | 0.620438 | met |

Failure 1 was the numerical stop of design note 26 at a stepgen transition, and the second set,
after the change of design note 27, completes there.

### Not done in the first set

- No netlist, bench or configuration was changed.
- The corrected `make crossings` was not run as a target (the script ran its commands).
- comp_offset ran seeds 1 and 2 only, and cal_zero_skew was judged at tskew = 0 only.
- No waveform was looked at for the ff misses beyond the path currents in msbstep.txt, and the
  leaking device within the ground path was not identified.

## Second set: msbstep and pdstress after the step delays' NAND order (design note 27)

stepgen's two delay NANDs and trimdrv's enable NAND now take their delayed input on the top NMOS.
msbstep holds stepgen, and pdstress holds the whole analog top with trimdrv. Both were run again at
the five crossings on 2026-12-23 (23:09 to 23:13 UTC) with the netlists of the commit that adds
design note 27, the same commands (`signoff sim crossings/crossings.toml B --corner C --out
build/crossings/B-C`) and the same options (`method=gear reltol=1e-4 chgtol=5e-16`), four runs at
once. The other benches hold no block that changed (comparator, sampler, cdac) and were not run
again. Every figure is from the schematic netlists with their estimated wire loads.

| corner | msbstep shoot_fc | worst half | msb_shoot | points | time | pdstress stress_ratio | pd_entry_stress | time |
|---|---|---|---|---|---|---|---|---|
| ff_lv_hot | 0.66335 | 8pb | met | 6,191 | 57.3 s | 0.735 | met | 40.6 s |
| ss_lv_hot | 0.012191 | 8nb | met | 6,532 | 64.3 s | 0.7565 | met | 44.8 s |
| ff_hv_cold | 0.0017515 | 8na | met | 6,667 | 68.2 s | 0.9105 | met | 51.4 s |
| ss_passive_bcs | 0.0000028625 | 8pa | met | 6,883 | 79.9 s | 0.7758 | met | 61.3 s |
| ff_passive_wcs | 0.62309 | 8pb | met | 6,400 | 68.1 s | 0.8841 | met | 60.4 s |

msbstep completes at every crossing, ss_passive_bcs included, and msb_shoot is met at all five.
pdstress repeats the first set's figures to the fourth digit, with the same worst device
(xdut.xsmp.xns.xmpb, at 0.5386 to 0.5389 us).

## Third set: msbstep with its step-timer pacer, pdstress with the moved input (design note 40, R16)

The third set was run on 2026-12-25 with the benches as committed in 3c62807, the same commands
(`signoff sim crossings/crossings.toml B --corner C --out ...`) and the options of
signoff/nowsar.toml (`method=gear reltol=2e-4 chgtol=5e-16`, reltol 2e-4 since design note 38, which
the second set predates). Both benches hold the extracted arrays, and msbstep holds its pairs from
their schematic.

Before its pacer, msbstep stopped at ss_lv_hot with these options ("timestep too small" at 1.797 us,
28 ns after a step edge, run of 2026-12-25 on 30e6804). The other four completed (shoot_fc 0.707,
0.0018, 0.0000031 and 0.662 fC). With the pacer of bench/pace.inc on the step timer's delay nodes
(design note 40), three runs at once:

| corner | msbstep shoot_fc | worst half | msb_shoot | points | time |
|---|---|---|---|---|---|
| ff_lv_hot | 0.70922 | 8pb | met | 7,145 | 71 s |
| ss_lv_hot | 0.01365 | 8pb | met | 8,342 | 84 s |
| ff_hv_cold | 0.0017627 | 8nb | met | 6,930 | 76 s |
| ss_passive_bcs | 0.0000030936 | 8na | met | 7,687 | 82 s |
| ff_passive_wcs | 0.66444 | 8pb | met | 7,348 | 73 s |

pdstress now runs two cases, one run at a time. In the held case (move = 0) the input is held. In
the moved case (move = 1) the input steps to the other full scale after the sampling instant and pd
comes before the first MSB move. The time is that of both cases.

| corner | stress_ratio, held | worst device, held | stress_ratio, moved | worst device, moved | pd_entry_stress | time |
|---|---|---|---|---|---|---|
| ff_lv_hot | 0.7350 | xdut.xsmp.xns.xmpb, vds -1.2127 V at 0.5387 us | 0.8390 | xdut.xsmp.xbn.xmsw, vds 1.3844 V at 0.6902 us | met | 90 s |
| ss_lv_hot | 0.7565 | xdut.xsmp.xns.xmpb, vds -1.2483 V at 0.5388 us | 0.8829 | xdut.xsmp.xbn.xmsw, vds 1.4568 V at 0.7324 us | met | 79 s |
| ff_hv_cold | 0.9105 | xdut.xsmp.xns.xmpb, vds -1.5023 V at 0.5387 us | 0.9105 | xdut.xsmp.xns.xmpb, vds -1.5023 V at 0.5387 us | met | 98 s |
| ss_passive_bcs | 0.7761 | xdut.xsmp.xns.xmpb, vds -1.2806 V at 0.5389 us | 0.8836 | xdut.xsmp.xbn.xmsw, vds 1.4579 V at 0.7079 us | met | 106 s |
| ff_passive_wcs | 0.8841 | xdut.xsmp.xns.xmpb, vds -1.4587 V at 0.5386 us | 0.8841 | xdut.xsmp.xns.xmpb, vds -1.4587 V at 0.5386 us | met | 76 s |

Every run completed and held its row. The held case repeats the second set's figures to the third
digit. The other benches of the first set were not run again.

## Fourth set: msbstep with the pairs' local phase gates (design notes 59 and 60)

The pairs now gate their own reservoir switches, each path is one device, and the step delays are
PMOS ramps. msbstep was run again at the five crossings on 2026-12-25 (14:29 to 14:38 UTC) with the
netlists of commit 6e3184d, the same command (`signoff sim crossings/crossings.toml msbstep --corner C
--out build/crossings/msbstep-C`) and the options of signoff/nowsar.toml (`method=gear reltol=2e-4
chgtol=5e-16`), one run at a time beside other simulations. The arrays are extracted and the pairs
are their schematic, as before.

| corner | msbstep shoot_fc | worst half | msb_shoot | points | time |
|---|---|---|---|---|---|
| ff_lv_hot | 0.69672 | 8nb | met | 7,721 | 83 s |
| ss_lv_hot | 0.013356 | 8pb | met | 8,854 | 104 s |
| ff_hv_cold | 0.0017278 | 8nb | met | 7,505 | 95 s |
| ss_passive_bcs | 0.0000028179 | 8pb | met | 8,096 | 147 s |
| ff_passive_wcs | 0.64555 | 8nb | met | 7,624 | 108 s |

Every run completed and held its row, within 0.02 fC of the third set. At ss_passive_bcs the C8
half 8pa passes 575 and 416 fC through its r1 and r2 paths in its first step window and 224 and
357 fC in its return (post.log), so both reservoir phases still conduct at that crossing. The other benches
were not run again.

## Fifth set: msbstep with the interlocked step timer (design note 64)

The step timer of design note 64 (attempt E, commit 92a0f1f) was run at the five crossings on
2026-12-25 (16:18 UTC) with the same command and options as the fourth set, five runs at once beside
two other simulations. The times are from the run folder's files (deck written to post script
done). The last column is the latest time, after a rise of step, at which ga1 or ga2 is still above
half the rail (from msbstep.txt), against the fourth set's.

| corner | msbstep shoot_fc | worst half | msb_shoot | points | time | last line falls (fourth set) |
|---|---|---|---|---|---|---|
| ff_lv_hot | 0.69233 | 8nb | met | 6,845 | 102 s | 16.9 ns (19.6) |
| ss_lv_hot | 0.013255 | 8nb | met | 7,933 | 120 s | 34.9 ns (33.4) |
| ff_hv_cold | 0.0017925 | 8nb | met | 6,500 | 113 s | 8.9 ns (11.0) |
| ss_passive_bcs | 0.0000029205 | 8pb | met | 8,052 | 134 s | 35.3 ns (23.4) |
| ff_passive_wcs | 0.63121 | 8pb | met | 6,753 | 106 s | 10.9 ns (15.3) |

Every run completed and held its row. The thick-oxide delays are slowest at ss_passive_bcs (-40 C),
where the three phases still end 42 ns before the end of the 77 ns window.
