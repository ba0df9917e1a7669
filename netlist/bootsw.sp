* bootsw: bootstrapped NMOS sampling switch, on while en = 1 (bootdrv below is its driver).
* Off (en = 0): the boost capacitor CB is charged to vdd (cbp at vdd through MCP, cbn at vss through
* MCN and MCN2) and the switch gate g is held at vss by MGD.
* Turn-on: MXA pulls x (the gate of MT) down to cbn, MT connects cbp to g, g lifts MIN, MIN connects
* cbn to the input, and g settles at vin + vdd * CB / (CB + Cg) while MXB holds x at cbn, so MT keeps
* |Vgs| = vdd. The switch sees a gate drive of about 0.9 vdd whatever the input: Ron is nearly flat
* over 0.1 to 1.1 V.
* Turn-off: MGD pulls g down (through MT it also drains some of CB, which MCP refills); only once g is
* low does gl rise and let MCN2 pull cbn to vss, so the input is never shorted to vss while the switch
* still conducts (discharging cbn on enb alone drags the held top plate down by 2 to 4 mV, and by up
* to 100 mV with a slower gate fall).
* Ratings (SG13G2 Process Specification, 2.1 to 2.5: sg13_lv 1.65 V, sg13_hv 3.3 V): cbp and g reach
* vin + vdd = 2.4 V at 1.32 V. Every device with a terminal on cbp, g or x, other than the switch
* whose gate only ever sees about vdd over its other terminals, is sg13_hv.
* Power-down (en = 0, vdd on): the only lv device with vdd across it is the inverter; the paths from
* vdd through cbp, g and x to vss are hv (about 100 times less leakage than lv at ff, 85 C).
* Junctions: as = ad = w*0.30u, ps = pd = 2*(w + 0.30u) on every MOS (project convention).
.subckt bootsw in out en vdd vss
XD in g en vdd vss bootdrv
* MSW: the switch. W = 6 um from Ron = 2.06 kohm*um at ss, -40 C, Vgs = 0.95 V, vin = 1.1 V (body
* effect included): at most 340 ohm by hand, 237 ohm measured at slow, vin = 1.1 V (bench/sampler.sp),
* under 500 with margin, while its overlap keeps the signal-dependent pedestal near 0.02% of the
* input; minimum L.
XMSW in g out vss sg13_lv_nmos w=6u l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u
.ends bootsw

* bootsw_s: the same driver with an hv switch, for the short between the two top plates (sampler,
* calibration). Its gate follows one plate (in = topp) while the other plate may sit up to 1 V away
* when the short closes (a calibration at full-scale input), so the gate-to-out voltage reaches
* vdd + 1 V: an lv device would see 2.3 V. Ron only has to settle the two arrays (3.6 pF in series)
* to zero within one cycle (154 ns).
* MSW: hv, W = 8 um: 2.4 kohm at slow with both plates at 0.6 V (bench/sampler.sp, ron_s_ohm), so
* tau = 8.9 ns, 17 tau in the cycle; wider would only add top-plate capacitance and charge injection.
.subckt bootsw_s in out en vdd vss
XD in g en vdd vss bootdrv
XMSW in g out vss sg13_hv_nmos w=8u l=0.45u as=2.4p ad=2.4p ps=16.6u pd=16.6u
.ends bootsw_s

* bootdrv: the bootstrap driver, shared by bootsw and bootsw_s; g is the switch gate.
.subckt bootdrv in g en vdd vss
* enb: the block's own inverter on its digital input; drives MCN and MGD.
XINV en enb vdd vss inv wn=0.3u wp=0.6u
* MIN: connects the boost capacitor's bottom to the input while on; it carries only CB's charge at
* turn-on. hv: in bootsw_s its drain is a top plate, and an lv device (Vgs = 0 to cbn at vss) would
* leak about 1 nA from the held plate at ff, 85 C; hv also spares it the dip of cbn below vss at
* turn-on. 1 um: CB follows the input within a few ns of a 461 ns track.
XMIN in g cbn vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* MCN, MCN2: CB's bottom to vss while off, in series: enb opens the path before g rises; gl (g low)
* closes it only after g has fallen and MSW is off. Were cbn pulled down while MSW still conducts,
* MIN and MCN would short the input to vss through the source resistance and drag the held top plate
* down with it (a pedestal of 4 to 100 mV, growing as the gate falls more slowly). hv: in bootsw_s,
* in is a top plate, which dips below vss when the bottoms fall at power-down entry; MIN then pulls
* cbn below vss too, and an lv MCN would see vdd plus that dip. 1 um each: cbn reaches vss in a few ns.
XMCN cbn enb cbm vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMCN2 cbm gl vss vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* MGLP, MGLN: gl = NOT g, an hv inverter since g reaches 2.4 V; minimum hv sizes, load is MCN2 only.
XMGLP gl g vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMGLN gl g vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* CB: boost capacitor, cap_cmim 12 x 12 um = 218 fF, about 10 times the gate load at g (MSW, MIN, MXB,
* MCP, junctions: about 20 fF), so the boost is about 0.9 vdd.
XCB cbp cbn cap_cmim w=12u l=12u
* MCP: recharges CB's top to vdd while off (g = 0); off while on (g = cbp). hv: g falls from 2.4 V
* to 0 while cbp is still high. n-well on cbp, the highest node. Minimum hv size: 1.5 us to recharge.
XMCP cbp g vdd cbp sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* MT: connects CB's top to the gate while on. hv: cbp to g reaches 2.4 V when off. 2 um charges the
* gate load in about 0.1 ns at tt.
XMT g x cbp cbp sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* MXA: pulls x to cbn (then at vss) when en rises, so MT turns on. hv: low leakage from x (at vdd)
* to cbn (at vss) in power-down.
XMXA x en cbn vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* MXB: holds x at cbn (= vin) while g is high, whatever the input; hv for the same leakage reason.
XMXB x g cbn vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* MXP: pulls x to vdd while off, so MT is off (cbp = vdd). hv: at turn-on, before MIN takes cbn to the
* input, CB couples cbn (and x with it) about 0.3 V below vss, and an lv device from vdd would see
* 1.6 V at 1.32 V. Minimum hv size: its only load is MT's gate.
XMXP x en vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* MGD: the gate to vss while off. hv: Vds = 2.4 V while on. 2 um pulls the gate down in about 0.2 ns.
XMGD g enb vss vss sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends bootdrv
