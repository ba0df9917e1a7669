* sampler: the converter's differential top-plate sampler.
*   bootsw P (inp -> topp) and bootsw N (inn -> topn): on while trk = 1 and cal = 0 (track).
*   bootsw S (topp - topn): on while trk = 1 and cal = 1, the calibration zero of design review R1:
*     the input switches are open and the two arrays share charge, so the sampled difference is zero
*     whatever the source impedance, and the common mode stays the input's.
*   clr = 1 pulls both top plates to vss (power-down, design review R8), before the bottoms move.
* Each digital input enters through the block's own gate. The sampling instant is trk's fall.
* Enables (design review R12): ens = trk AND (cal OR ens), enp = trk AND NOT ens. ens is its own
* latch, set by cal while trk = 1 and cleared only by trk's fall, so cal's fall does nothing until
* trk falls, whenever cal falls: cal falling early (the two come from two flops of the routed
* controller) cannot close the input switches after the short has opened, and cal falling late
* finds both enables already off. At trk's fall trkb rises first and holds enp at 0 while ens falls
* one gate later. The controller raises cal only while trk = 1 (at f11); cal rising before trk would
* give enp a pulse of about one gate delay at trk's rise, a sequence it never makes.
* Junctions: as = ad = w*0.30u, ps = pd = 2*(w + 0.30u) on every MOS (project convention).
.subckt sampler inp inn topp topn trk cal clr vdd vss
* Input inverters, minimum size: each drives one or two gate inputs. In power-down (trk = cal = 0,
* clr = 1) trkb is high, so only its 0.3 um NMOS leaks.
XIT trk trkb vdd vss inv wn=0.3u wp=0.6u
XIR clr clrb vdd vss inv wn=0.3u wp=0.6u
XIR2 clrb clrd vdd vss inv wn=0.3u wp=0.6u
* The latch, two cross-coupled NORs gated by trkb: calx = NOT (cal OR ens), ens = NOR(trkb, calx).
* XNX drives one gate input: minimum size; cal enters the block here. In power-down calx is high
* with both NMOS off, and ens low with its series PMOS off.
XNX cal ens calx vdd vss nor2 wn=0.3u wp=0.6u
* Enables: enp = NOR(trkb, ens), ens = NOR(trkb, calx). PMOS stacks at 0.6 um: enp drives two bootsw
* inverters, ens one and two gates (XNP, XNX), and in power-down the series stack keeps leakage low.
XNP trkb ens enp vdd vss nor2 wn=0.3u wp=0.6u
XNS trkb calx ens vdd vss nor2 wn=0.3u wp=0.6u
* The three switches.
XBP inp topp enp vdd vss bootsw
XBN inn topn enp vdd vss bootsw
XBS topp topn ens vdd vss bootsw_s
* Top-plate clear: hv, so its leakage from a held top plate during a conversion is about 0.01 nA
* at ff, 85 C (an lv device leaks about 1.9 nA per um there: 0.4 mV of droop in 1.5 us). 2 um: about
* 3 kohm at ss, -40 C, so 7.2 pF is at 0 within one clock cycle (tau about 22 ns); the bottom plates
* must not fall before that. It cannot hold the plate at 0 while they fall: a plate whose bottoms
* were in the sampling state is pushed about 0.5 V below vss, where the junctions clamp it.
XMCLP topp clrd vss vss sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMCLN topn clrd vss vss sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends sampler
