# nowsar: 10-bit 500 kS/s differential SAR ADC, IHP SG13G2

nowsar converts a differential input of up to +-1.0 V about a 0.6 V common mode into a 10-bit code
at 500 kS/s. It is meant for the diagnostic monitor of an optical-link transceiver, where it spends
most of its time powered down: on release it wakes, calibrates its own comparator offset with four
conversions of its shorted inputs, and gives its first calibrated code about 10.35 us later. The
input is sampled on the top plates of a differential capacitive DAC, whose three MSBs are charged
step-wise through two reservoirs at one and two thirds of the reference, so the reference delivers
about half the energy that direct switching would take. A StrongARM comparator and a clock-gated
SystemVerilog controller complete it.

Figures below name their source (the Python model, the schematic, or the extracted layout of the DAC
arrays and the MSB driver bank with every other block as its schematic) and the run that made them.
CI run 14 is `.ci/run` on a clean clone, as the README gives it; CI run 15, on the same design, gave
the same figures and passed. The plots are made by `make plots` from the run folders of CI run 14.

## Block diagram

```
 inp --> bootsw P --topp--+-- cdac P <-- trim, LSB and MSB pair drivers
 inn --> bootsw N --topn--+-- cdac N <-- trim, LSB and MSB pair drivers
         bootsw S (topp-topn short in calibration)      reservoirs R1, R2 <-- stepgen
         comparator on topp, topn --> cmp               clkgen (clock gated by pd)
 vref -> 20 pF decoupling                               pdctl (cut logic rail in power-down)
                                   |
 clk, pd --> nowsar_ctrl (SystemVerilog) --> code[9:0], valid
```

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | analog and logic supply |
| vss | supply | 0 V | ground |
| vref | input | 1.0 V, source of 50 ohm or less | reference, full scale is 2 vref differential |
| inp, inn | input | 0.1 to 1.1 V each, 0.6 V common mode | differential input, sampled on about 8 pF a side (source 1 kohm in the benches) |
| clk | input | 0 to vdd, 6.5 MHz | conversion clock, 13 cycles a conversion, both edges used |
| pd | input | 0 to vdd | power-down, active high, asynchronous; the controller's only reset, so it must be high while vdd ramps, and codes are calibrated only after its release |
| code[9:0] | output | 0 to vdd | calibrated code, offset binary (code 512 is 0 to +1 LSB) |
| valid | output | 0 to vdd | high while code holds a calibrated result |

LSB = 2.0 V / 1024 = 1.953 mV. Code k covers (k - 512) to (k - 511) LSB of differential input.

## Operation

A wake-measure-sleep event runs as follows. pd must be high while vdd ramps, since it is the
controller's only reset, and codes are calibrated only after a release of pd.

- pd = 1 powers the converter down at once: code and valid are cleared, the clock stops at the first
  gate of clkgen, the logic rail of the drivers and the comparator is cut, and then every bottom
  plate, both reservoirs and both top plates go to 0.
- After pd falls, two falling clock edges pass the release synchroniser. The third wakes the
  reservoirs (by capacitive division, with no settling time) and starts tracking.
- Four calibration conversions follow. In each, the input switches open and a boosted switch shorts
  topp to topn before the sampling instant, so the sampled difference is zero whatever the source.
  The offset is taken as (S + 2) >> 2 with S = (sum of the four raw codes) - 2046, saturated to
  +-31 LSB, and subtracted from every later code (clamped to 0..1023).
- The first calibrated code and valid appear together at the 68th falling edge after the release,
  about 67.5 cycles (10.35 us). A new code follows every 13 cycles, at the falling edge f9 of each
  conversion.
- valid is a level. Read code on any rising clock edge while valid = 1, and capture it before
  asserting pd, because pd clears it at once.

Within a conversion the rising edges r0 to r9 strobe the comparator and the falling edges f0 to f12
belong to the controller:

| edge | action |
|---|---|
| f12 of the conversion before | sampling instant (trk and cal fall), comparator enabled |
| r0 to r9 | comparator strobes for b9 to b0 |
| f0 to f8 | decision b(9-k) registered at f(k), setting dac_p[8-k] or dac_n[8-k] |
| f0, f1, f2 | the MSB pair that the decision names steps through R2 and R1 (or R1 and R2) to its rail until the next rising edge |
| f9 | b0 registered, raw code taken, calibrated code and valid updated, DAC back to the sampling state, tracking starts |
| f11 | in a calibration conversion only, the input switches open and topp is shorted to topn until f12 |

The comparator's output must hold from its decision (within 40 ns of a rising edge) to the next
rising edge, as its output latch does, because the controller clocks its DAC registers with it
through the low clock phase.

![Wake-up from an adc run](wakeup.png)

## Electrical characteristics

Over vdd 1.08 to 1.32 V and -40 to 85 C: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives),
fast (ff, 1.32 V, 85 C, bcs passives). Min and max are over the corners and the comparator and DAC
mismatch seeds 1 to 5, typical at tt without mismatch.

| parameter | min | typ | max | unit | source | run |
|---|---|---|---|---|---|---|
| resolution | | 10 | | bit | design | |
| input range, differential | -1.0 | | +1.0 | V | design (vref 1.0 V) | |
| sample rate | | 500 | | kS/s | design (6.5 MHz / 13) | |
| release to first calibrated code | 10.3464 | 10.3465 | 10.3468 | us | extracted | CI run 14, adc |
| offset before calibration | -2.5 | -0.5 | +5.5 | LSB | extracted | CI run 14, adc |
| offset after calibration | -1 | 0 | 0 | LSB | extracted | CI run 14, adc |
| DC code error after calibration, 8 inputs | 0 | 0 | 1 | LSB | extracted | CI run 14, adc |
| calibrated output range | max(0, -offset) | | 1023 - max(0, offset) | code | controller (offset in LSB, rounded) | design review R20 |
| SNDR at 248.9 kHz, -0.5 dBFS, slow | 60.12 | 60.58 | | dB | model | CI run 14, model |
| ENOB, same | 9.69 | 9.77 | | bit | model | CI run 14, model |
| DNL, mismatch draws at slow | | | 0.38 | LSB | model | CI run 14, model |
| INL, mismatch draws at slow | | | 0.45 | LSB | model | CI run 14, model |
| comparator noise (.noise estimate) | 0.165 | 0.224 | 0.284 | mV rms | schematic | CI run 14, comp_noise |
| supply and reference power, analog | | 4.97 | | uW | extracted | CI run 14, adc (tt) |
| controller power | | 6.02 | | uW | routed netlist, typical Liberty | CI run 14, ctl_flow |
| total power | | 10.99 | | uW | sum of the two above | |
| power-down current, analog | | | 144.8 | nA | extracted | CI run 14, pd (fast) |
| MSB switching energy, step-wise / direct, reference only | | 0.546 | | | extracted | CI run 14, dac_energy (tt) |
| MSB switching energy, step-wise / direct, with timer, pair logic and drivers | | 0.963 | | | extracted | CI run 14, dac_energy (tt) |

The power-down current is measured at the fast corner only (85 C, 1.32 V, where it is largest), and
the power at tt only. The SNDR, DNL and INL come from the model at the slow corner, with ten
capacitor mismatch draws from the unit sigma measured in the same run (0.330 %). The offset is
subtracted after the DAC's range, so the side of the offset loses codes: with the offsets of CI run
14 (-2 to +6 LSB after rounding) the calibrated range is 2 to 1023 at worst at the bottom and 0 to
1017 at the top. The model agrees with the transistors' codes at every corner (0 LSB over the 8 DC
inputs).

The controller's leakage is not in the table, since the kit's Liberty corners are not the table's:
the routed controller leaks 387 nW at the kit's slow Liberty (1.08 V, 125 C), the largest of the
three libraries the flow reads (CI run 14, ctl_flow). The kit has no Liberty at the fast corner's
85 C; its fast library is characterised at 1.32 V and -40 C.

![Spectrum near Nyquist, model at slow](spectrum.png)

![DNL and INL, model at slow with mismatch](dnl_inl.png)

## Power and energy

![Power by block at tt](power.png)

The analog shares are measured at tt by the power_shares bench. It runs the adc bench's sequence
with every block on supply pins of its own and reads each pin's mean current over the same eight
conversions. A block's charge is priced at the voltage of the source that delivers it, and vddl's at
vdd, so the shares add up to the adc bench's total. The controller's figure comes from a gate-level
run of its routed netlist. At tt the analog part draws 4.97 uW, of which the MSB pairs take 1.96 uW
from vref and 0.87 uW in their logic, the step timer 0.72 uW and the LSB drivers 0.60 uW, and the
controller 6.02 uW, 10.99 uW in all.

One wake-measure-sleep event (release, wake, four calibration conversions, one code, power-down
entry) takes 120.8 pJ: the converting power of analog and controller over the 10.35 us to the first
code, and the charge that vref and vdd deliver over the power-down entry (pd bench at fast). Between
events the converter draws its analog power-down current and the controller's leakage. The table
below is the Liberty's case only: it takes 578 nW between events, the analog power-down current at
fast (144.8 nA at 1.32 V) plus the slow Liberty's 387 nW for the controller. It does not hold at the
fast corner: there (ff, 1.32 V, 85 C) the controller's cells leak many times the Liberty's figure,
so the idle power is far above 578 nW and is set by the controller. In the Liberty's case the
average power is (`make plots` on the run folders of CI run 14):

| events a millisecond | average power, Liberty's case |
|---|---|
| 1 | 0.693 uW |
| 3 | 0.922 uW |
| 10 | 1.726 uW |

## Layout

The DAC unit array (32 x 16 sites of 3 x 3 um cap_cmim in common centroid, one a side) and the MSB driver
bank are drawn and pass the kit's DRC and LVS (CI run 14). The other blocks are schematics.

| cell | size | area | devices |
|---|---|---|---|
| cdac (one a side) | 190 x 94 um | 17,946 um2 | 513 cap_cmim (512 sites and Cd), 98 ring dummies |
| msbdrv | 58.5 x 170.6 um | 9,975 um2 | 264 MOS |

![Drawn core](layout.png)

## Not met and not characterised

- Total power is within the specification's 12 uW (10.99 uW), but three of the project's own power
  limits are not met: the controller's 4 uW (6.02 uW after thirteen attempts, design notes 41 and
  50), the step timer's 0.6 uW (0.72 uW, design note 64) and the whole MSB energy ratio of 0.8
  (0.963, design note 65).
- The other blocks (sampler, comparator, drivers, timer, reservoirs, clock and power-down logic) are
  not drawn, so their figures come from schematics with estimated wire loads.
- Not characterised: power at slow and fast, power-down current at tt and slow, the controller's
  leakage and so the idle and average power at the fast corner, SNDR on transistors (the model
  gives it), SNDR at tt and fast, and the comparator's noise in transient (a .noise estimate stands
  in, since ngspice has no periodic noise analysis).
- The model's reservoirs follow the transistors within 8.2 mV at tt and 4.7 mV at slow, but 10.4 mV
  at fast, over the project's 10 mV (design note 66), so its MSB energy is not quoted here; the
  dac_energy figures above are the transistors'.
