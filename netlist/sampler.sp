* Differential top-plate sampler with calibration short
.subckt sampler inp inn topp topn trk cal clr vdd vss
* INPUT INVERTERS
* minimum, one or two gate loads
XIT trk trkb vdd vss inv wn=0.3u wp=0.6u
XIR clr clrb vdd vss inv wn=0.3u wp=0.6u
XIR2 clrb clrd vdd vss inv wn=0.3u wp=0.6u

* ENABLES
* ens latches cal while trk = 1 and only trk's fall clears it, so cal may fall early
* or late without closing the input switches after the short (design note 25).
* cal must rise only while trk = 1, or enp pulses for one gate delay at trk's rise.
* calx = NOT (cal OR ens)
XNX cal ens calx vdd vss nor2 wn=0.3u wp=0.6u
* enp = NOR(trkb, ens), ens = NOR(trkb, calx)
* 0.6 um PMOS for enp's two bootsw inverters
XNP trkb ens enp vdd vss nor2 wn=0.3u wp=0.6u
XNS trkb calx ens vdd vss nor2 wn=0.3u wp=0.6u

* SWITCHES
* inputs on while trk = 1 and cal = 0, sampled at trk's fall
* short on while trk = 1 and cal = 1
XBP inp topp enp vdd vss bootsw
XBN inn topn enp vdd vss bootsw
XBS topp topn ens vdd vss bootsw_s

* TOP-PLATE CLEAR
* hv: 0.01 nA from a held plate at ff, 85 C (lv 1.9 nA/um)
* 2 um: tau 22 ns on 7.2 pF at ss -40 C
XMCLP topp clrd vss vss sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMCLN topn clrd vss vss sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends sampler
