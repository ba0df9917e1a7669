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
