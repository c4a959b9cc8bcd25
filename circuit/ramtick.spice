* Ramtick converter
.include sg13g2_stdcell.spice
.include vcdu_pair.spice
.include gro_tdc.spice

.subckt ramtick vdd vss vinp vinn clk ibias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ sign done ring_rst

* voltage-to-time stage
Xpair vdd vss vinp vinn clk ibias outp outn clk_int vcdu_pair

* Wire estimates from the drawn pair to the TDC
* The wire inside vcdu_pair comes from its extraction.
Coutp_wire outp vss 10f
Coutn_wire outn vss 10f
Cclk_int_wire clk_int vss 10f

* ring oscillator TDC
Xtdc vdd vss outp outn clk_int ring_rst_int
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ sign done gro_tdc

* ring reset from the logic
Xring_rst_buffer ring_rst_int ring_rst vdd vss sg13g2_buf_2
.ends ramtick
