# nowsar

nowsar is a 10-bit, 500 kS/s differential SAR ADC on IHP SG13G2, for the diagnostic monitor of an
optical-link transceiver. It wakes from power-down, calibrates its own offset with four conversions of
its shorted inputs, gives a valid code within 16 us, and powers down again. Top-plate sampling onto a
differential capacitive DAC; the three MSBs are charged step-wise through two reservoirs (vref/3 and
2 vref/3); a StrongARM comparator; a SystemVerilog controller. This is a first cut on transistors:
every analog block is a hand-written SPICE netlist on the kit's devices, simulated as a schematic with
estimated wire loads; nothing is drawn yet.

## Block diagram

```
             +---------------------- nowsar_analog (transistors, netlist/) -------------------------+
 inp --1k--> | sampler: bootsw P --topp--+-- cdac P <-- msbdrv x3 pairs, trimdrv, lsbdrv x5            |
 inn --1k--> |          bootsw N --topn--+-- cdac N <-- (each msbdrv drives P's A and N's B half,        |
             |          bootsw S (topp-topn short, cal)     or N's A and P's B half, of one MSB)       |
             |          comparator (first instance) on topp, topn                                    |
 vref -50--> | 20 pF decap; reservoir R1, R2 <-- stepgen (one three-step timer for all MSB halves)   |
 clk --50--> | clkgen: input buffer gated by pd, cmp_clk = clk AND cmp_en                            |
 pd ---50--> | pdctl: wake order, cut logic rail vddl (sg13_hv header, hv discharge)                 |
             +------|-----------|---------------------------------------|---------------------------+
                  clk_d        cmp                 trk cal cmp_en wake step dac_p[8:0] dac_n[8:0]
             +------v-----------v---------------------------------------|---------------------------+
 pd -------> |  nowsar_ctrl (rtl/nowsar_ctrl.sv; d_cosim in the benches): pd = asynchronous reset    | --> code[9:0], valid
             +--------------------------------------------------------------------------------------+
```

Blocks, one a file in netlist/: bootsw (and bootsw_s, bootdrv), sampler, cdac, msbdrv, stepgen, trimdrv,
lsbdrv, reservoir, comparator, clkgen, pdctl, nowsar_analog, and the gates inv, nand2, nor2, tgate.
Departures from the plan's port lists (pdctl as a block, the sampler's clr, the cut rail vddl, msbdrv
driving a pair of halves) are written at the head of netlist/nowsar_analog.sp and in
doc/design-notes.md.

## Using it

- Clock 6.5 MHz (13 cycles a conversion, 500 kS/s); vref 1.0 V; vdd 1.08 to 1.32 V; inputs about a
  0.6 V common mode, full scale +-1.0 V differential. LSB = 2.0 V / 1024.
- pd = 1 powers down at once, whatever the converter is doing: every bottom plate, both reservoirs and
  both top plates go to 0, the clock stops at clkgen's first gate, and code and valid are cleared.
- After pd falls: two clock cycles of synchroniser, wake and track, four calibration conversions, then
  the first calibrated code at the 68th falling clock edge, about 10.4 us after the release.
- valid is a level: it rises with the first calibrated code and stays high until pd. code changes only
  at the edge f9 of each conversion, every 13 cycles; read it on any rising clock edge while valid = 1.
  pd clears code: capture it before asserting pd. (rtl/nowsar_ctrl.sv, header.)

## Results

Every row of the specification (signoff/nowsar.limits.toml, a copy of the locked file). All transistor
figures are from the schematic netlists with estimated wire loads, not from an extracted layout. Runs:

RESULTS_TABLE

Rows that are not met, and parts not built yet, stand in signoff/pending with their reasons; CI prints
that list.

## Top-plate parasitic and the dummy (design review R2)

Bench cpar (bench/cpar.sp) measures, on the schematic, the capacitance of one top plate in the hold
state with a 1 MHz AC current: the whole top plate, the cdac alone without its wire load, and one unit.

CPAR_TABLE

Cd is the one cap_cmim that makes the gain exact, Cd = 9 Cu - Cpar (architecture, section 1): 8.03 x
8.03 um, 84.0 fF at tt, against Cpar = 41.8 fF (25 fF of it the top-plate wire estimate, 17.2 fF the
sampler's switches by bench sampler, the rest the comparator's input in reset). The comparator's input
capacitance rises by about 5 fF while it decides; its reset value is used. The extracted array will
replace the wire estimate.

## Run time (design review R6)

RUNTIME_TEXT

## Set-up and tests

On a fresh machine with the kit under PDK_ROOT and the tools of the machine (ngspice 45, Icarus
Verilog, signoff):

    make adc     # installs the Python packages, builds the controller, runs the adc bench at typical and prints its codes
    make test    # the project's own short tests, then the whole sign-off run

`signoff` is the project's sign-off tool and the project needs it: `make test` ends with
`signoff run signoff/nowsar.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that all that failed stands in signoff/pending. CI (.ci/run) installs what it uses
and runs `make test`; it fails on a failed test, SIGNOFF FAIL or SIGNOFF ERROR.

Other targets: `make sim BENCH=name CORNER=tt` (one bench at one corner), `make check` (the short tests
alone: Python figure scripts on known answers, and the controller's Icarus bench tests/ctl_tb.sv),
`make gmid` (gm/ID tables of the kit's devices and doc/gmid.png), `make rtl`.

## Where things are

| path | what |
|---|---|
| netlist/ | one block a file, SPICE subcircuits with the reasons for their sizes beside the devices |
| rtl/ | nowsar_ctrl.sv, the controller; nowsar_ctrl_cosim.sv, its one-vector wrapper for d_cosim |
| bench/ | plain ngspice decks; bench/ctrl_cosim.inc co-simulates the controller |
| tools/ | figure scripts run after the decks, the controller's reset test and flow script, the generator of bench/dac_energy.sp |
| gmid/ | the gm/ID deck and script (make gmid) |
| flow/ctl/ | the controller's configuration for the kit's OpenROAD flow |
| signoff/ | the configuration, the locked limits, the pending list |
| tests/ | short tests (pytest), the controller's Icarus benches, tests/cases/ |
| doc/ | design-notes.md (each design failure: cause, fix), review.md (R1 to R8), design_review.rst (later review cases), gmid.png |
