* Gated ring oscillator TDC

.include tdc_front.spice
.include gro_stage.spice

.subckt gro_tdc vdd vss outp outn clk_int ring_rst tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 sign done

* Floorplan for the wire estimates
* The ring is folded into two rows, stages 0 1 2 3 above and 7 6 5 4 below, so every hop, the wrap-around
* from 7 to 0 included, spans one cell pitch of about 12.5 um. A stage cell holds inverter A above inverter B.
* Each half is a row of PMOS over a row of NMOS (16 switch fingers and 4 main fingers, 11.1 um at the
* PCells' 0.51 um finger pitch), with the keepers, reset devices and first tap inverters in a row between
* the halves. Odd cells are mirrored, so straight hops stay within a half.
* A ring node runs 2.5 um from the main drains to their join, 3 um to the middle row, one pitch to the
* next cell and 2.5 um across its input gates, 21 um of Metal2 in all, at the 0.169 fF/um of the kit's
* routing RC fit for Metal2. window and windowb each run along the four half rows (4 x 48 um) with a 25 um
* spine and 10 um to the driver, 227 um or 38 fF. Every capacitor below is an estimate until the ring is drawn.

* Window and flags
Xfront vdd vss outp outn clk_int ring_rst window windowb sign done tdc_front
* Wire estimates on window and windowb
Cwindow  window  vss 38f
Cwindowb windowb vss 38f

* Ring of eight stages
* Odd stages are placed with their sides swapped, so their reset device holds b low and the start pattern alternates.
* Stage 0 takes its inputs crossed from stage 7, which closes the ring with an odd number of inversions.
Xstage0 vdd vss b7 a7 a0 b0 window windowb ring_rst gro_stage
Xstage1 vdd vss b0 a0 b1 a1 window windowb ring_rst gro_stage
Xstage2 vdd vss a1 b1 a2 b2 window windowb ring_rst gro_stage
Xstage3 vdd vss b2 a2 b3 a3 window windowb ring_rst gro_stage
Xstage4 vdd vss a3 b3 a4 b4 window windowb ring_rst gro_stage
Xstage5 vdd vss b4 a4 b5 a5 window windowb ring_rst gro_stage
Xstage6 vdd vss a5 b5 a6 b6 window windowb ring_rst gro_stage
Xstage7 vdd vss b6 a6 b7 a7 window windowb ring_rst gro_stage

* Wire estimates on the ring's nodes
Cwa0 a0 vss 3.6f
Cwb0 b0 vss 3.6f
Cwa1 a1 vss 3.6f
Cwb1 b1 vss 3.6f
Cwa2 a2 vss 3.6f
Cwb2 b2 vss 3.6f
Cwa3 a3 vss 3.6f
Cwb3 b3 vss 3.6f
Cwa4 a4 vss 3.6f
Cwb4 b4 vss 3.6f
Cwa5 a5 vss 3.6f
Cwb5 b5 vss 3.6f
Cwa6 a6 vss 3.6f
Cwb6 b6 vss 3.6f
Cwa7 a7 vss 3.6f
Cwb7 b7 vss 3.6f

* Tap buffers
* Even stages give tap k from side a and odd stages from side b, which normalises the alternate inversions.
* The first inverter is minimum, so it adds little to the ring's node. The second has the output devices
* of the kit's sg13g2_inv_1, the cell that the logic's constraints take as the taps' driver.
XPT0i tapb0 a0 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XNT0i tapb0 a0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XPT0o tap0 tapb0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNT0o tap0 tapb0 vss vss sg13_lv_nmos w=0.74u l=0.13u
XPT1i tapb1 b1 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XNT1i tapb1 b1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XPT1o tap1 tapb1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNT1o tap1 tapb1 vss vss sg13_lv_nmos w=0.74u l=0.13u
XPT2i tapb2 a2 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XNT2i tapb2 a2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XPT2o tap2 tapb2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNT2o tap2 tapb2 vss vss sg13_lv_nmos w=0.74u l=0.13u
XPT3i tapb3 b3 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XNT3i tapb3 b3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XPT3o tap3 tapb3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNT3o tap3 tapb3 vss vss sg13_lv_nmos w=0.74u l=0.13u
XPT4i tapb4 a4 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XNT4i tapb4 a4 vss vss sg13_lv_nmos w=0.15u l=0.13u
XPT4o tap4 tapb4 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNT4o tap4 tapb4 vss vss sg13_lv_nmos w=0.74u l=0.13u
XPT5i tapb5 b5 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XNT5i tapb5 b5 vss vss sg13_lv_nmos w=0.15u l=0.13u
XPT5o tap5 tapb5 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNT5o tap5 tapb5 vss vss sg13_lv_nmos w=0.74u l=0.13u
XPT6i tapb6 a6 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XNT6i tapb6 a6 vss vss sg13_lv_nmos w=0.15u l=0.13u
XPT6o tap6 tapb6 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNT6o tap6 tapb6 vss vss sg13_lv_nmos w=0.74u l=0.13u
XPT7i tapb7 b7 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XNT7i tapb7 b7 vss vss sg13_lv_nmos w=0.15u l=0.13u
XPT7o tap7 tapb7 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNT7o tap7 tapb7 vss vss sg13_lv_nmos w=0.74u l=0.13u
XPT8i tapb8 b0 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XNT8i tapb8 b0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XPT8o tap8 tapb8 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNT8o tap8 tapb8 vss vss sg13_lv_nmos w=0.74u l=0.13u
XPT9i tapb9 a1 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XNT9i tapb9 a1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XPT9o tap9 tapb9 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNT9o tap9 tapb9 vss vss sg13_lv_nmos w=0.74u l=0.13u
XPT10i tapb10 b2 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XNT10i tapb10 b2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XPT10o tap10 tapb10 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNT10o tap10 tapb10 vss vss sg13_lv_nmos w=0.74u l=0.13u
XPT11i tapb11 a3 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XNT11i tapb11 a3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XPT11o tap11 tapb11 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNT11o tap11 tapb11 vss vss sg13_lv_nmos w=0.74u l=0.13u
XPT12i tapb12 b4 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XNT12i tapb12 b4 vss vss sg13_lv_nmos w=0.15u l=0.13u
XPT12o tap12 tapb12 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNT12o tap12 tapb12 vss vss sg13_lv_nmos w=0.74u l=0.13u
XPT13i tapb13 a5 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XNT13i tapb13 a5 vss vss sg13_lv_nmos w=0.15u l=0.13u
XPT13o tap13 tapb13 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNT13o tap13 tapb13 vss vss sg13_lv_nmos w=0.74u l=0.13u
XPT14i tapb14 b6 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XNT14i tapb14 b6 vss vss sg13_lv_nmos w=0.15u l=0.13u
XPT14o tap14 tapb14 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNT14o tap14 tapb14 vss vss sg13_lv_nmos w=0.74u l=0.13u
XPT15i tapb15 a7 vdd vdd sg13_lv_pmos w=0.22u l=0.13u
XNT15i tapb15 a7 vss vss sg13_lv_nmos w=0.15u l=0.13u
XPT15o tap15 tapb15 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNT15o tap15 tapb15 vss vss sg13_lv_nmos w=0.74u l=0.13u

* Routed loads on the outputs
* Each is the routed logic's own pin and wire load (flow/sta.tcl) plus an estimate of 5 fF of wire from
* the TDC to the logic. tap0 and tap4 each clock six lap counters and feed one capture flop (29 to 33 fF),
* the other low taps one capture flop (4 to 5 fF), done the capture tree's first buffer (12 to 13 fF),
* and taps 8 to 15 reach only the IP's ports, which the logic does not read.
Ctap0 tap0 vss 35f
Ctap1 tap1 vss 10f
Ctap2 tap2 vss 10f
Ctap3 tap3 vss 10f
Ctap4 tap4 vss 35f
Ctap5 tap5 vss 10f
Ctap6 tap6 vss 10f
Ctap7 tap7 vss 10f
Ctap8 tap8 vss 5f
Ctap9 tap9 vss 5f
Ctap10 tap10 vss 5f
Ctap11 tap11 vss 5f
Ctap12 tap12 vss 5f
Ctap13 tap13 vss 5f
Ctap14 tap14 vss 5f
Ctap15 tap15 vss 5f
Csign sign vss 10f
Cdone done vss 18f

.ends gro_tdc
