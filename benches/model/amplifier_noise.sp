VCDU amplifier noise at the ramp crossing, an estimate from .noise

.include ../../circuit/clock_buffer.spice
.include ../../circuit/vcdu_bias.spice
.include vcdu_core_ramp.spice
.include sg13g2_stdcell.spice

.param vin_level=0.25

* Supply and bias
Vsupply vdd 0 {vdd}
Ibias vdd ibias 10u

* Clock held high through 50 Ohm, so clk_int is high and clkb_int low
Vclk clk_pin 0 {vdd}
Rclk clk_pin clk 50
Xclock vdd 0 clk clk_int clkb_int clock_buffer
Xbias vdd 0 ibias irefp irefn vcasc vtail vcdu_bias

* Inputs through 1 kOhm
* The source resistors are noiseless, because the source's own noise is not the amplifier's.
Vin inp_pin 0 DC {vin_level} AC 1
Rinp inp_pin vinp 1k noisy=0
Vinn inn_pin 0 {vin_level}
Rinn inn_pin vinn 1k noisy=0

* Ramp nodes held at the crossing
* The Wilson current flows into these sources, so the noise of the source and the switches on the
* ramp is left out, and the figure covers the amplifier alone.
Vrampp rampp 0 {vin_level}
Vrampn rampn 0 {vin_level}

* Both cores, so that the bias sees its usual load
Xcorep vdd 0 vinp clk_int clkb_int irefp vcasc vtail outp rampp vcdu_core_ramp
Xcoren vdd 0 vinn clk_int clkb_int irefn vcasc vtail outn rampn vcdu_core_ramp

* TDC front-end loads and wire estimates, as in vcdu_gain
Xloadp1 fp1 outp vdd 0 sg13g2_inv_1
Xloadp2 fp2 outp vdd 0 sg13g2_inv_1
Xloadn1 fn1 outn vdd 0 sg13g2_inv_1
Xloadn2 fn2 outn vdd 0 sg13g2_inv_1
Coutp_wire outp 0 10f
Coutn_wire outn 0 10f
Cclk_int_wire clk_int 0 10f

.control
set wr_singlescale
set wr_vecnames

* Run each crossing in turn
foreach level 0.16 0.25 0.34
  alterparam vin_level = $level
  reset
  op
  echo "operating point at $level V: x $&v(xcorep.x) y $&v(xcorep.y) tail $&v(xcorep.tail)"

  * Gain from vin to the amplifier output x
  ac dec 20 1k 100G
  let gain = mag(v(xcorep.x))
  wrdata amplifier_gain_{$level}.dat gain

  * Output noise density at x
  noise v(xcorep.x) vin dec 20 1k 100G
  setplot noise1
  wrdata amplifier_noise_{$level}.dat onoise_spectrum
  destroy all
end
.endc

.end
