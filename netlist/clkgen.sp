* clkgen: the clock input buffer, gated by pd (a running clock in power-down then costs only the input
* gate), and the comparator's clock gate cmp_clk = clk_d & cmp_en.
* On the uncut vdd: at power-down release clk_d must run at once for the controller's synchroniser
* (design review R4).
.subckt clkgen clk pd cmp_en clk_d cmp_clk vdd vss
* input stage: NOR(clk, pd) = !clk while awake, 0 in power-down
xn1 clk pd ckb vdd vss nor2
xn2 ckb clk_i vdd vss inv
* clk_d drives the controller (a bridge input and wire, about 20 fF)
xn3 clk_i ckb2 vdd vss inv
xn4 ckb2 clk_d vdd vss inv wn=0.6u wp=1.2u
* comparator clock: cmp_en changes at falling edges, while clk is low, so the gate makes no runt
xe0 cmp_en cmp_enb vdd vss inv
xe1 clk_i cmp_enbb cmp_clk_b vdd vss nand2
xe2 cmp_enb cmp_enbb vdd vss inv
xe3 cmp_clk_b cmp_clk vdd vss inv wn=0.6u wp=1.2u
.ends clkgen
