nowsar design review: cases that held for the plan
====================================================

Cases found by reading the plan and the specification, after the review that gave R1 to R8
(doc/review.md). Each is stated in the project's own words, with what shows it now and what is still
open. "Schematic" means the hand-written netlists of netlist/ with estimated wire loads.

Case 1: the vref switches must stay off for the whole of a long power-down
--------------------------------------------------------------------------

In power-down every bottom plate is pulled to 0, so each PMOS from vref to a bottom plate must keep its
gate high. In the plan, the gates driving those PMOS sat on the drivers' logic rail, which power-down
cuts. Once that rail has leaked away, the PMOS turns on and vref conducts through the bottom plate's
pull-down to ground, far above the 300 nA limit. With only leakage to discharge the rail, this happens
tens of microseconds into power-down, so a bench that measures after a few microseconds sees a low
current that a power-down of hundreds of microseconds does not have.

What is built:

- msbdrv, lsbdrv and trimdrv: the last gate before each vref PMOS and each ground NMOS is on the uncut
  vdd, with inputs that hold the PMOS off and the NMOS on however far the cut rail vddl has fallen.
- pdctl: an sg13_hv NMOS discharges vddl as soon as its header opens, so the rail does not wait for
  leakage to collapse: at the fast corner it is at 0.01 mV at the end of the measuring window
  (pd bench, vddl_end_mv, CI run 1 of the README).
- bench pd (fast corner): averages the supply plus reference current over the last 13 cycles of a
  30-cycle power-down, and tools/pd_figures.py fails the run unless vddl is below 50 mV at the end of
  that window (vddl_end_mv), so the row can only pass on the collapsed rail.

Status: fixed in the circuit; the pd bench shows the current on the collapsed rail: 131 nA at the
fast corner against 300 nA (README, results).

Case 2: the code/valid handshake, and power-down clearing the code
------------------------------------------------------------------

The plan said only that valid is 0 in reset. A monitor that polls slowly would miss valid as a pulse;
one that counts clocks of a level would read one code thirteen times. And since pd resets the
controller asynchronously and the reset test allows no unknown output, pd must clear code too: a
monitor that asserts pd as soon as valid rises and reads code afterwards gets 0.

What is built:

- rtl/nowsar_ctrl.sv, in its header: valid is a level. It rises at the edge f9 of the first calibrated
  conversion, with the first calibrated code, and stays high until pd. code changes only at f9, every
  13 cycles; while valid = 1 it may be read on any rising clock edge. pd = 1 clears code and valid at
  once: the user captures code before asserting pd.
- tests/ctl_tb.sv (make check) compares every output, code and valid included, with its reference at
  every half period, with pd asserted mid-conversion and during calibration, and checks that code and
  valid are 0 at once when pd rises.

Status: fixed in the RTL and its Icarus bench. The controller's cocotb bench, which will run the
wake, read on valid, capture, then pd sequence against the model, is not built yet: it stands in
signoff/pending (row ctl_bench), with this sequence in its description.
