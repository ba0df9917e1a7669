# nowsar — the project's review table

The design review of the plan found R1 to R8 (nowsar design review, sections R1 to R8). Each row
names what shows it now, on which netlist, or why it can't yet. "Schematic" means the hand-written
netlists of netlist/ with estimated wire loads; nothing here is extracted yet.

| | finding | shown by | status |
|---|---|---|---|
| R1 | the calibration zero was not zero (input short behind the source impedance) | adc bench: 0.3 V held at the inputs through 1 kohm during calibration, the sampler's topp-topn boosted short (bootsw S) from f11 to f12; residual_offset and function_typ rows | schematic, tt run in `signoff run` (README results); the planted circuit fault that breaks the short is not planted yet (pending) |
| R2 | the gain needs a negative dummy | trimdrv (C3 shorted to its top plate in track, to vref after the sampling instant), Cd = 9 Cu - Cpar in cdac; bench cpar measures Cu, Cpar and Cd and prints the gain error left (make cpar); adc bench codes 64 and 960 | schematic: Cpar = 41.8 fF at tt (wire estimate, sampler, comparator), Cd = 84.0 fF, gain error -0.0004 % at tt, -0.05 % at slow, +0.06 % at fast (README, "Top-plate parasitic"); codes 63 and 961 at tt and fast; the extracted array is not drawn yet (pending) |
| R3 | comparator noise sized at its quietest corner | comp_noise bench at tt, slow and fast (.noise estimate, labelled so) | schematic, every corner in `signoff run` |
| R4 | power-down could not reach the controller | rtl/nowsar_ctrl.sv: pd is an asynchronous reset with a two-flop release; tests/ctl_tb.sv asserts pd mid-conversion and checks a fresh calibration after release; pd bench: pd mid-conversion on transistors, then rewake_cal_convs and t_rewake_code_us | RTL self-check in `make check`; pd bench at fast in `signoff run`; the cocotb case (ctl_bench) is not built yet (pending) |
| R5 | leakage from long channels and many gates | one shared stepgen; drivers' decode on vddl behind an sg13_hv header with an hv discharge; vref/ground switch gates on the uncut vdd; pd bench prints each block's share | schematic, fast corner in `signoff run` |
| R6 | CI did not fit its 30 minutes | msbdrv pairs (one decode for the two halves a bit moves), save lists, one analysis a run, a 2 ns step ceiling; README, "Run time" | one whole-converter run takes about 30 minutes on one core, ten times the 3-minute target; CI runs 16 of them on 8 cores (README, "Run time"); not met |
| R7 | calibration rounding on a tie | integer (S + 2) >>> 2 saturated to +-31 in RTL; tie and saturation cases in tests/cases/ctl_offset.txt run by tests/ctl_tb.sv | RTL self-check in `make check`; the cocotb bench against the model is not built yet (pending) |
| R8 | top-plate excursions at power-down entry and wake | pdctl orders the clamps before the bottoms move; sampler bench runs conversions, power-down entry and wake and prints stress_ratio | schematic, every corner in `signoff run` |
