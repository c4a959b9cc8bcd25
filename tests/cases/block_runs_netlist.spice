* Cells of a command bench
.subckt vcdu_pair vdd vss vinp vinn clk ibias outp outn clk_int
.ends vcdu_pair
.subckt gro_stage vdd vss ina inb outa outb window windowb ring_rst
.ends gro_stage
.subckt gro_tdc vdd vss outp outn clk_int ring_rst sign done
.ends gro_tdc
