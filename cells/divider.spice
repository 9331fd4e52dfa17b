* Divide-by-60 chain
.subckt divider inp inn out en vdd vss

* prescaler
Xcml inp inn clk2 en vdd vss div_cml2
Xtspc clk2 clk4 en vdd vss div_tspc2

* divide-by-15 chain, all cells programmed to 3
Xdiv0 clk4 mod1 vdd clk8 out en vdd vss div23
Xdiv1 clk8 mod2 vdd clk16 mod1 en vdd vss div23
Xdiv2 clk16 vdd vdd last mod2 en vdd vss div23

* estimated wire loads
Cw_clk2 clk2 vss 3f
Cw_clk4 clk4 vss 3f
Cw_clk8 clk8 vss 2f
Cw_clk16 clk16 vss 2f
Cw_mod1 mod1 vss 2f
Cw_mod2 mod2 vss 2f
Cw_last last vss 1f
Cw_out out vss 5f
.ends divider
