Frozen ring reads at every phase

.include ../circuit/gro_tdc.spice
.include sg13g2_stdcell.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* Cycle sources with 50 ps edges
* Every 10 ns the ring is released and the window opened at 1 ns. The stop follows 20 ps later in the
* first cycle and 23 ps later in each next one, just under the ff_hot stage, so the stops sweep
* through every phase and through the swing of a stage. Even cycles start on outn, odd ones on outp.
Vclk clk_src 0 pulse(0 {vdd} 0.3n 50p 50p 6.65n 10n)
Vrst rst_src 0 pulse({vdd} 0 0.3n 50p 50p 7.65n 10n)
Voutp outp_src 0 pwl(0.0000n 0 1.0200n 0 1.0700n {vdd} 7.2000n {vdd} 7.2500n 0 11.0000n 0
+ 11.0500n {vdd} 17.2000n {vdd} 17.2500n 0 21.0660n 0 21.1160n {vdd} 27.2000n {vdd} 27.2500n 0
+ 31.0000n 0 31.0500n {vdd} 37.2000n {vdd} 37.2500n 0 41.1120n 0 41.1620n {vdd} 47.2000n {vdd}
+ 47.2500n 0 51.0000n 0 51.0500n {vdd} 57.2000n {vdd} 57.2500n 0 61.1580n 0 61.2080n {vdd}
+ 67.2000n {vdd} 67.2500n 0 71.0000n 0 71.0500n {vdd} 77.2000n {vdd} 77.2500n 0 81.2040n 0
+ 81.2540n {vdd} 87.2000n {vdd} 87.2500n 0 91.0000n 0 91.0500n {vdd} 97.2000n {vdd} 97.2500n 0
+ 101.2500n 0 101.3000n {vdd} 107.2000n {vdd} 107.2500n 0 111.0000n 0 111.0500n {vdd}
+ 117.2000n {vdd} 117.2500n 0 121.2960n 0 121.3460n {vdd} 127.2000n {vdd} 127.2500n 0 131.0000n 0
+ 131.0500n {vdd} 137.2000n {vdd} 137.2500n 0 141.3420n 0 141.3920n {vdd} 147.2000n {vdd}
+ 147.2500n 0 151.0000n 0 151.0500n {vdd} 157.2000n {vdd} 157.2500n 0 161.3880n 0 161.4380n {vdd}
+ 167.2000n {vdd} 167.2500n 0 171.0000n 0 171.0500n {vdd} 177.2000n {vdd} 177.2500n 0)
Voutn outn_src 0 pwl(0.0000n 0 1.0000n 0 1.0500n {vdd} 7.2000n {vdd} 7.2500n 0 11.0430n 0
+ 11.0930n {vdd} 17.2000n {vdd} 17.2500n 0 21.0000n 0 21.0500n {vdd} 27.2000n {vdd} 27.2500n 0
+ 31.0890n 0 31.1390n {vdd} 37.2000n {vdd} 37.2500n 0 41.0000n 0 41.0500n {vdd} 47.2000n {vdd}
+ 47.2500n 0 51.1350n 0 51.1850n {vdd} 57.2000n {vdd} 57.2500n 0 61.0000n 0 61.0500n {vdd}
+ 67.2000n {vdd} 67.2500n 0 71.1810n 0 71.2310n {vdd} 77.2000n {vdd} 77.2500n 0 81.0000n 0
+ 81.0500n {vdd} 87.2000n {vdd} 87.2500n 0 91.2270n 0 91.2770n {vdd} 97.2000n {vdd} 97.2500n 0
+ 101.0000n 0 101.0500n {vdd} 107.2000n {vdd} 107.2500n 0 111.2730n 0 111.3230n {vdd}
+ 117.2000n {vdd} 117.2500n 0 121.0000n 0 121.0500n {vdd} 127.2000n {vdd} 127.2500n 0 131.3190n 0
+ 131.3690n {vdd} 137.2000n {vdd} 137.2500n 0 141.0000n 0 141.0500n {vdd} 147.2000n {vdd}
+ 147.2500n 0 151.3650n 0 151.4150n {vdd} 157.2000n {vdd} 157.2500n 0 161.0000n 0 161.0500n {vdd}
+ 167.2000n {vdd} 167.2500n 0 171.4110n 0 171.4610n {vdd} 177.2000n {vdd} 177.2500n 0)

* Source impedance and kit drivers
Rclk  clk_src  clk_in  1k
Rrst  rst_src  rst_in  1k
Routp outp_src outp_in 1k
Routn outn_src outn_in 1k
Xclk  clk_int  clk_in  vdd vss sg13g2_buf_2
Xrst  ring_rst rst_in  vdd vss sg13g2_buf_2
Xoutp outp     outp_in vdd vss sg13g2_buf_2
Xoutn outn     outn_in vdd vss sg13g2_buf_2

Xdut vdd vss outp outn clk_int ring_rst
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ sign done gro_tdc

.save v(vdd) v(outp) v(outn) v(xdut.window) v(sign) v(done)
.save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7)
.save v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15)
.tran 2p 181n 0 20p

.control
run
let half = 0.5*v(vdd)[0]
let cycles = 18
let bad_reads = 0
let phases = vector(cycles)
let counted = vector(cycles)*0
let skew = vector(cycles)*0
let cycle = 0

repeat 18
  let t0 = cycle*10.0e-9
  let stop = t0 + 1.02e-9 + cycle*0.023e-9
  let bad = 0

  * Find the window's edges and the core edges
  let window_rise = 0
  let window_fall = 0
  let outp_rise = 0
  let outn_rise = 0
  meas tran window_rise when v(xdut.window)=$&half rise=1 td=$&t0 > /dev/null
  meas tran window_fall when v(xdut.window)=$&half fall=1 td=$&t0 > /dev/null
  meas tran outp_rise when v(outp)=$&half rise=1 td=$&t0 > /dev/null
  meas tran outn_rise when v(outn)=$&half rise=1 td=$&t0 > /dev/null
  if (window_fall le t0) | (window_fall gt t0 + 6e-9)
    let bad = 1
    let window_fall = stop
  end

  * Read the taps 0.5 ns after the window closed and again 3.5 ns later
  * The read follows the window rather than the stop, because the stop path with T0 takes 0.3 ns at
  * ff_hot and over 0.6 ns at the slow corners. 0.5 ns is the settling time that the conversion timing
  * allows between the latest freeze and the capture.
  let phase_read = vector(2)
  let read = 0
  repeat 2
    let at = window_fall + 0.5e-9 + read*3.5e-9
    let index = mean(time lt at)*length(time)
    let low = 0
    let high = 0
    let weight = 1
    let bit = 0
    foreach node tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
      let level = v($node)[index] gt half
      if bit lt 8
        let low = low + level*weight
      else
        let high = high + level*weight
      end
      let weight = weight*2
      if bit eq 7
        let weight = 1
      end
      let bit = bit + 1
    end

    * Decode the thermometer, 16 stands for an invalid pattern
    let phase = 16
    let ones = 0
    let count = 0
    repeat 9
      if low eq ones
        let phase = count
      end
      if (count gt 0) & (count lt 8) & (low eq 255 - ones)
        let phase = 8 + count
      end
      let ones = ones*2 + 1
      let count = count + 1
    end
    if high ne 255 - low
      let phase = 16
    end
    let phase_read[read] = phase
    let read = read + 1
  end

  if (phase_read[0] eq 16) | (phase_read[1] ne phase_read[0])
    let bad = 1
  end
  let phases[cycle] = phase_read[1]

  * Check the held flags after clk_int falls, and that ring_rst has cleared them before the next start
  * At 1.08 V, ff, 100 C the replica and the done delay take about 1.5 ns to follow ring_rst, which the
  * clock-low phase allows many times over.
  let sign_expected = cycle % 2
  let at = t0 + 7.7e-9
  let index = mean(time lt at)*length(time)
  if (v(done)[index] lt half) | ((v(sign)[index] gt half) ne sign_expected)
    let bad = 1
  end
  let at = t0 + 10.2e-9
  let index = mean(time lt at)*length(time)
  if (v(done)[index] gt half) | (v(sign)[index] gt half)
    let bad = 1
  end

  * Require one step a cycle, a tie giving a repeat or a skip only once in a row
  if cycle gt 0
    let advance = (phases[cycle] - phases[cycle - 1] + 16) % 16
    if (advance gt 2) | (phase_read[1] eq 16)
      let bad = 1
    end
    if cycle gt 1
      let before = (phases[cycle - 1] - phases[cycle - 2] + 16) % 16
      if (advance ne 1) & (advance eq before)
        let bad = 1
      end
    end
  end

  * Window width against the gap between the core edges
  let gap = mag(outp_rise - outn_rise)
  if (window_rise gt t0) & (window_fall gt window_rise) & (outp_rise gt t0) & (outn_rise gt t0) & (gap gt 0.15e-9)
    let skew[cycle] = (window_fall - window_rise - gap)*1e12
    let counted[cycle] = 1
  end

  let cycle = cycle + 1
  let bad_reads = bad_reads + bad
  let phase_early = phase_read[0]
  let phase_late = phase_read[1]
  let cycle_skew = skew[cycle - 1]
  if counted[cycle - 1] gt 0
    echo cycle $&cycle reads phase $&phase_early then $&phase_late, bad $&bad, window less gap $&cycle_skew ps
  else
    echo cycle $&cycle reads phase $&phase_early then $&phase_late, bad $&bad
  end
end

* Window width less the gap over gaps above 150 ps, T0 included, for the record only
* Cycles with shorter gaps hold zero, so they are pushed out of range before the extremes are taken.
let skew_mean = mean(skew)/mean(counted)
let skew_low = vecmin(skew + (1 - counted)*1e6)
let skew_high = vecmax(skew - (1 - counted)*1e6)
echo window width less core edge gap, mean $&skew_mean ps, lowest $&skew_low ps, highest $&skew_high ps

print bad_reads
.endc

.end
