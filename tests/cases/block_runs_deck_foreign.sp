Deck that includes a file outside the project's circuits

.include ../../benches/common/logic_cosim.sp
Vsupply vdd 0 {vdd}
.end
