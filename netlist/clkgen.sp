* Clock input buffer and comparator clock gate
.subckt clkgen clk pd cmp_en clk_d cmp_clk vdd vss
* On the uncut vdd, so that clk_d runs at once at power-down release for the
* controller's synchroniser.

* INPUT STAGE
* NOR with pd, the only gate clocked in power-down
xn1 clk pd ckb vdd vss nor2
xn2 ckb clk_i vdd vss inv

* CONTROLLER CLOCK
* about 20 fF of load
xn3 clk_i ckb2 vdd vss inv
xn4 ckb2 clk_d vdd vss inv wn=0.6u wp=1.2u

* COMPARATOR CLOCK GATE
* cmp_clk = clk_d & cmp_en
* cmp_en moves while clk is low, no runt
xe0 cmp_en cmp_enb vdd vss inv
xe1 clk_i cmp_enbb cmp_clk_b vdd vss nand2
xe2 cmp_enb cmp_enbb vdd vss inv
xe3 cmp_clk_b cmp_clk vdd vss inv wn=0.6u wp=1.2u
.ends clkgen
