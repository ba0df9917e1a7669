* Bootstrapped NMOS sampling switch, on while en = 1
.subckt bootsw in out en vdd vss
XD in g en vdd vss bootdrv
* lv, since its gate stays about vdd above the channel
* 6 um: 340 ohm by hand from 2.06 kohm*um (ss -40 C, Vgs 0.95 V)
* 237 ohm at slow, vin 1.1 V; under 500
XMSW in g out vss sg13_lv_nmos w=6u l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u
.ends bootsw

* Calibration short between the two top plates
.subckt bootsw_s in out en vdd vss
XD in g en vdd vss bootdrv
* The gate follows one plate while the other may sit 1 V away when the short
* closes (calibration at full scale), so the switch is hv: lv would see 2.3 V.
* 8 um: 2.4 kohm at slow, 17 tau in the 154 ns cycle
XMSW in g out vss sg13_hv_nmos w=8u l=0.45u as=2.4p ad=2.4p ps=16.6u pd=16.6u
.ends bootsw_s

* Bootstrap driver of bootsw and bootsw_s
.subckt bootdrv in g en vdd vss
* cbp, g and x reach vin + vdd = 2.4 V at 1.32 V, so every device on them is sg13_hv
* (lv rated 1.65 V, SG13G2 Process Specification, sections 2.1 to 2.5).

* INPUT INVERTER
XINV en enb vdd vss inv wn=0.3u wp=0.6u

* BOTTOM PLATE TO INPUT
* hv: an lv device would leak 1 nA from bootsw_s's held plate at ff
* 1 um: CB follows the input within a few ns of the 461 ns track
XMIN in g cbn vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* BOTTOM PLATE RESET
* MCN2 (on gl) releases cbn only once g is low. Released earlier, cbn shorts the
* input to vss while the switch still conducts (design note 8).
* hv: cbn follows bootsw_s's plate below vss
* 1 um each: cbn at vss in a few ns
XMCN cbn enb cbm vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMCN2 cbm gl vss vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* gl = NOT g, minimum hv, loaded by MCN2 only
XMGLP gl g vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMGLN gl g vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* BOOST CAPACITOR
* 218 fF, 10 times the 20 fF load on g, so a boost of 0.9 vdd
XCB cbp cbn cap_cmim w=12u l=12u
* minimum hv, 1.5 us to recharge; n-well on cbp
XMCP cbp g vdd cbp sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* GATE DRIVE
* 2 um: the gate load in 0.1 ns at tt
XMT g x cbp cbp sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* x to cbn, held while g high
XMXA x en cbn vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMXB x g cbn vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* hv: x dips 0.3 V below vss at turn-on
XMXP x en vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* 2 um: the gate down in 0.2 ns
XMGD g enb vss vss sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends bootdrv
