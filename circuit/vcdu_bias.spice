* VCDU bias

.subckt vcdu_bias vdd vss ibias irefp irefn vcasc vtail

* Input mirror, two 4 um fingers at 10 uA
XMin ibias ibias vss vss sg13_lv_nmos w=8u l=8u ng=2

* Ramp references, one a core
* Eleven fingers of the input device's own 4 um finger (about 55 uA), because narrow-width effects put
* a mirror of unequal finger widths 30 % off its ratio. 350 um2 each for a match near 0.5 %.
XMrefp irefp ibias vss vss sg13_lv_nmos w=44u l=8u ng=11
XMrefn irefn ibias vss vss sg13_lv_nmos w=44u l=8u ng=11

* Amplifier tail bias, 10 uA
* Both tails kick vtail through their gate-drain capacitance as they follow the ramp. At 10 uA the diode
* brings vtail back between conversions, so a delay does not depend on the input before it.
XMtail_sink vtail ibias vss vss sg13_lv_nmos w=8u l=8u ng=2
XMtail_diode vtail vtail vdd vdd sg13_lv_pmos w=32u l=1u ng=4

* Raised gate for the Wilson middle devices
* The long, narrow diode puts vcasc low enough that the mirror pair stays saturated at ss, 0 C.
XMcasc_sink vcasc ibias vss vss sg13_lv_nmos w=2u l=8u
XMcasc_diode vcasc vcasc vdd vdd sg13_lv_pmos w=0.5u l=8u

.ends vcdu_bias
