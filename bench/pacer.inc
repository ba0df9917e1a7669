* pacer: bounds ngspice's time step inside the comparator's decision window only.
*
* Included by the long decks that hold the whole converter (adc, pd), after tclk is set and with
* the clock's rising edge at 0 (vclks rises from -0.5 to 0.5 ns). No node of it touches the
* converter: it is two ideal sources, each across its own 1 pF capacitor.
*
* Why: at slow the comparator's latch regenerates 6 to 13 ns after the rising edge, and the converter
* runs stopped there with "timestep too small" after steps of 0.2 to 0.5 ns; on a replay of a stopped
* run a 0.25 ns ceiling let every perturbed copy through (doc/design-notes.md, 35 to 38). A ceiling
* for the whole run costs about 2 points a ns over the quiet stretches as well, where the steps
* could grow to 2 ns; ngspice has no time-dependent ceiling, and breakpoints would restart the step
* at a tenth of the gap after each one.
*
* How: ngspice's truncation-error test holds the charge of every capacitor to reltol; a capacitor
* driven by a sine of period pp is followed by steps of a few hundredths of pp, relative to its own
* charge whatever the amplitude. The sine and the cosine together leave no gap at either's turning
* points. The step grows as the cube root of reltol: with pp = 5.5 ns and reltol 2e-4 it stays under
* 0.30 ns (median 0.20 ns; a deck on the two sources alone, run 2026-12-24) while the window pulse is
* high, 3.5 to 15.5 ns after each rising edge, which holds every stop seen (6 to 11 ns); elsewhere the
* step is the circuit's own.
.param pace_pp = 5.5n
vpacew pacew 0 pulse(0 1 2.5n 1n 1n 12n {tclk})
bpaces paces 0 v = v(pacew) * sin(6.283185307*time/{pace_pp})
cpaces paces 0 1p
bpacec pacec 0 v = v(pacew) * cos(6.283185307*time/{pace_pp})
cpacec pacec 0 1p
