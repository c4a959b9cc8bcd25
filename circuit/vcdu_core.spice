* VCDU core

* Low-voltage Wilson source
.subckt vcdu_wilson vdd sense gate vcasc out
* mirror pair, 98 um2 each for a current match near 0.5 %, W/L 50 so that it fits at ss and 1.08 V
XM1 c gate vdd vdd sg13_lv_pmos w=70u l=1.4u
XM3 b gate vdd vdd sg13_lv_pmos w=70u l=1.4u
* middle devices on the raised gate, narrow to keep their drains off the ramp node
XM4 sense vcasc c vdd sg13_lv_pmos w=12u l=0.5u ng=2
XM2 out vcasc b vdd sg13_lv_pmos w=12u l=0.5u ng=2
.ends vcdu_wilson

.subckt vcdu_core vdd vss vin clk_int clkb_int iref vcasc vtail out

* Ramp current source
Xsource vdd iref iref vcasc source vcdu_wilson

* Transmission gate
* The gate is NMOS-dominant and the source node follows the ramp, because at 1.08 V a PMOS-dominant gate
* and the Wilson source do not fit above a 0.4 V ramp. 4 um keeps the current flat to 0.40 V at ss, 0 C.
XMtn source clk_int ramp vss sg13_lv_nmos w=4u l=0.13u
* The amplifier fires with the ramp up to 0.6 V, where the NMOS has little drive left. At 3 um the PMOS
* holds the ramp current within 3 % up to 0.6 V at the slow corners, where 1 um lost 15 %.
XMtp source clkb_int ramp vdd sg13_lv_pmos w=3u l=0.13u

* Dummy path at the ramp start voltage, 2 um holds the source node near 25 mV
XMdummy source clkb_int vss vss sg13_lv_nmos w=2u l=0.13u

* Ramp reset, empties the ramp from 0.8 V in under 2 ns at ss, 0 C
XMreset ramp clkb_int vss vss sg13_lv_nmos w=1u l=0.13u

* Ramp capacitor, sized for G between 4.4 ps/mV with the smallest MIM and 5.5 ps/mV at ss, 100 C
XCramp ramp vss cap_cmim w=11.2u l=11.2u

* Current-steering amplifier
* 6 um2 input pair in weak inversion, so that the loads add little offset
* The bodies stay on vdd. The body effect lifts the tail more at a low input than at a high one, which
* keeps the ramp-side device saturated at a 0.15 V crossing at ss, 100 C. Bodies tied to the tail lost
* that and bent the slope by 11 % there.
XM7 x vin tail vdd sg13_lv_pmos w=20u l=0.3u ng=4
XM8 y ramp tail vdd sg13_lv_pmos w=20u l=0.3u ng=4
* About 28 uA tail, eleven 8 um fingers against four in the bias diode
* W/L 88 keeps the tail in moderate inversion, saturated with its drain at 0.9 V at ss, 0 C.
XM9 tail vtail vdd vdd sg13_lv_pmos w=88u l=1u ng=11

* NMOS loads, mirrored so that x swings once the current has steered
* W/L 4 holds y near 0.48 V, low enough that the ramp-side input stays saturated at a 0.15 V crossing.
XM10 x y vss vss sg13_lv_nmos w=4u l=1u
XM11 y y vss vss sg13_lv_nmos w=4u l=1u

* Regenerative latch, set from x
* 2 um2 pull-down so that its threshold mismatch stays small against the slope of x
XM12 p x vss vss sg13_lv_nmos w=4u l=0.5u
* minimum feedback inverter
XM13 q p vss vss sg13_lv_nmos w=0.3u l=0.13u
XM14 q p vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* weak keeper, so that the pull-down wins as soon as x rises
XM15 p q vdd vdd sg13_lv_pmos w=0.3u l=1u

* Clear while the clock is low
* p is back high once the reset has taken the ramp below the input, well before the next rising edge.
XM16 p clk_int vdd vdd sg13_lv_pmos w=1u l=0.13u

* Output inverter, sized for two gate loads and the wire
XM17 out p vss vss sg13_lv_nmos w=1u l=0.13u
XM18 out p vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends vcdu_core
