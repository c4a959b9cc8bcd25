* VCDU clock buffer

.subckt clock_buffer vdd vss clk clk_int clkb_int

* Input stage, about 2 fF on the clock pin
XMn1 n1 clk vss vss sg13_lv_nmos w=1u l=0.13u
XMp1 n1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XMn2 n2 n1 vss vss sg13_lv_nmos w=2u l=0.13u
XMp2 n2 n1 vdd vdd sg13_lv_pmos w=4u l=0.13u

* Inverted clock to both cores
* Both cores hang on the same two nets, so keep the two branches symmetric when the block is drawn.
XMn3 clkb_int n2 vss vss sg13_lv_nmos w=4u l=0.13u
XMp3 clkb_int n2 vdd vdd sg13_lv_pmos w=8u l=0.13u

* True clock to both cores and the TDC
XMn4 clk_int clkb_int vss vss sg13_lv_nmos w=4u l=0.13u
XMp4 clk_int clkb_int vdd vdd sg13_lv_pmos w=8u l=0.13u

.ends clock_buffer
