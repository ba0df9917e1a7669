* Put back the default charge floor in place of the configuration's 5e-16 (design note 40).
.option chgtol=1e-14
.include $ROOT/bench/pace.inc

* COMPARATOR DECISION
* from the strobe until xp and xn have parted
bpacew pacew 0 v = v(xdut.cmp_clk)/{vdd} * max(0, 1 - abs(v(xdut.xcmp.xp) - v(xdut.xcmp.xn))/(0.9*{vdd}))
xpacew pacew pace pp=2n

* STEP TIMER DELAYS
* either delay's capacitor node in the middle half of the rail
bpacet pacet 0 v = pace_band(v(xdut.xstp.xd1.n)/{vdd}) + pace_band(v(xdut.xstp.xd2.n)/{vdd})
xpacet pacet pace pp=2n

* CLOCK INPUT RAMP
bpacek pacek 0 v = 4*v(clk)*({vdd} - v(clk))/({vdd}*{vdd})
xpacek pacek pace pp=2n
