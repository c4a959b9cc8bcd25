Frozen ring reads at every phase

.include ../circuit/gro_tdc.spice
.include sg13g2_stdcell.spice

* Stop step, set from the stage measured in the first run
.param step=42p

* Capture window after done rises
* The logic captures the taps on the rising edge of done through its routed clock tree. In the routed
* design the done tree reaches its flops 0.389 to 0.396 ns after the port at the slow Liberty and 0.158
* to 0.162 ns at the fast one, and a tap reaches its flop up to 0.12 ns (slow) or 0.09 ns (fast) after
* the port (flow/sta.tcl on the routed logic). The control block takes the window of the Liberty
* corner that matches the supply, and both at 1.2 V.
.csparam supply={vdd}

Vdd vdd 0 {vdd}
Vss vss 0 0

* Cycle sources with 50 ps edges
* Every 10 ns the clock rises at 0.3 ns, ring_rst falls with it and rises again 0.3 ns after the clock
* falls at 5.3 ns, as in the logic. The first cycle has one core edge only, so the window stays open
* until the clock falls and the stage can be measured. In cycle c the second core edge follows the
* first by c steps of 21/20 stage, so the 20 stops cross every phase of a lap at offsets spread
* over the swing of a stage. Even cycles start on outn, odd ones on outp.
Vclk clk_src 0 pulse(0 {vdd} 0.3n 50p 50p 4.95n 10n)
Vrst rst_src 0 pulse({vdd} 0 0.3n 50p 50p 5.25n 10n)
Voutp outp_src 0 pwl(0 0 0.8n 0 0.85n {vdd} 5.5n {vdd} 5.55n 0 11.3n 0 11.35n {vdd} 15.5n {vdd}
+ 15.55n 0 {21.3n + 2*step} 0 {21.35n + 2*step} {vdd} 25.5n {vdd} 25.55n 0 31.3n 0 31.35n {vdd}
+ 35.5n {vdd} 35.55n 0 {41.3n + 4*step} 0 {41.35n + 4*step} {vdd} 45.5n {vdd} 45.55n 0 51.3n 0
+ 51.35n {vdd} 55.5n {vdd} 55.55n 0 {61.3n + 6*step} 0 {61.35n + 6*step} {vdd} 65.5n {vdd} 65.55n 0
+ 71.3n 0 71.35n {vdd} 75.5n {vdd} 75.55n 0 {81.3n + 8*step} 0 {81.35n + 8*step} {vdd} 85.5n {vdd}
+ 85.55n 0 91.3n 0 91.35n {vdd} 95.5n {vdd} 95.55n 0 {101.3n + 10*step} 0 {101.35n + 10*step} {vdd}
+ 105.5n {vdd} 105.55n 0 111.3n 0 111.35n {vdd} 115.5n {vdd} 115.55n 0 {121.3n + 12*step} 0
+ {121.35n + 12*step} {vdd} 125.5n {vdd} 125.55n 0 131.3n 0 131.35n {vdd} 135.5n {vdd} 135.55n 0
+ {141.3n + 14*step} 0 {141.35n + 14*step} {vdd} 145.5n {vdd} 145.55n 0 151.3n 0 151.35n {vdd}
+ 155.5n {vdd} 155.55n 0 {161.3n + 16*step} 0 {161.35n + 16*step} {vdd} 165.5n {vdd} 165.55n 0
+ 171.3n 0 171.35n {vdd} 175.5n {vdd} 175.55n 0 {181.3n + 18*step} 0 {181.35n + 18*step} {vdd}
+ 185.5n {vdd} 185.55n 0 191.3n 0 191.35n {vdd} 195.5n {vdd} 195.55n 0 {201.3n + 20*step} 0
+ {201.35n + 20*step} {vdd} 205.5n {vdd} 205.55n 0)
Voutn outn_src 0 pwl(0 0 {11.3n + 1*step} 0 {11.35n + 1*step} {vdd} 15.5n {vdd} 15.55n 0 21.3n 0
+ 21.35n {vdd} 25.5n {vdd} 25.55n 0 {31.3n + 3*step} 0 {31.35n + 3*step} {vdd} 35.5n {vdd} 35.55n 0
+ 41.3n 0 41.35n {vdd} 45.5n {vdd} 45.55n 0 {51.3n + 5*step} 0 {51.35n + 5*step} {vdd} 55.5n {vdd}
+ 55.55n 0 61.3n 0 61.35n {vdd} 65.5n {vdd} 65.55n 0 {71.3n + 7*step} 0 {71.35n + 7*step} {vdd}
+ 75.5n {vdd} 75.55n 0 81.3n 0 81.35n {vdd} 85.5n {vdd} 85.55n 0 {91.3n + 9*step} 0
+ {91.35n + 9*step} {vdd} 95.5n {vdd} 95.55n 0 101.3n 0 101.35n {vdd} 105.5n {vdd} 105.55n 0
+ {111.3n + 11*step} 0 {111.35n + 11*step} {vdd} 115.5n {vdd} 115.55n 0 121.3n 0 121.35n {vdd}
+ 125.5n {vdd} 125.55n 0 {131.3n + 13*step} 0 {131.35n + 13*step} {vdd} 135.5n {vdd} 135.55n 0
+ 141.3n 0 141.35n {vdd} 145.5n {vdd} 145.55n 0 {151.3n + 15*step} 0 {151.35n + 15*step} {vdd}
+ 155.5n {vdd} 155.55n 0 161.3n 0 161.35n {vdd} 165.5n {vdd} 165.55n 0 {171.3n + 17*step} 0
+ {171.35n + 17*step} {vdd} 175.5n {vdd} 175.55n 0 181.3n 0 181.35n {vdd} 185.5n {vdd} 185.55n 0
+ {191.3n + 19*step} 0 {191.35n + 19*step} {vdd} 195.5n {vdd} 195.55n 0 201.3n 0 201.35n {vdd}
+ 205.5n {vdd} 205.55n 0)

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

.save v(vdd) v(clk_int) v(xdut.window) v(sign) v(done)
.save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7)
.save v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15)
.save v(xdut.a0) v(xdut.b1) v(xdut.a2) v(xdut.b3) v(xdut.a4) v(xdut.b5) v(xdut.a6) v(xdut.b7)

.control
* Keep the results in the constants plot, because each run makes a new plot
setplot const
if supply lt 1.14
  let capture_early = 0.27n
  let capture_late = 0.40n
else
  if supply gt 1.26
    let capture_early = 0.07n
    let capture_late = 0.17n
  else
    let capture_early = 0.07n
    let capture_late = 0.40n
  end
end
let stage_ps = 0
let bad_reads = 0
let undecided_reads = 0
let done_delay_min_ps = 1e6
let done_delay_max_ps = 0

* Measure the stage over two laps of the probe cycle
tran 2p 5.3n 0 20p
let half = 0.5*v(vdd)[0]
let lap_start = 0
let lap_end = 0
meas tran lap_start when v(tap0)=$&half rise=2 > /dev/null
meas tran lap_end   when v(tap0)=$&half rise=4 > /dev/null
if (lap_start gt 0.8e-9) & (lap_end gt lap_start)
  let const.stage_ps = (lap_end - lap_start)/32*1e12
else
  echo probe cycle did not run four laps
  let const.bad_reads = 99
end
destroy all
setplot const
let step_now = stage_ps*1.05e-12
echo stage $&stage_ps ps, stop step $&step_now s

* Run every cycle with the stops at this corner's stage
alterparam step = $&step_now
reset
tran 2p 210.5n 0 20p
let half = 0.5*v(vdd)[0]
let cycle = 1

repeat 20
  let t0 = cycle*10.0e-9
  let bad = 0
  let undecided = 0

  * Find the window's close, done, and the falling clock
  let window_fall = 0
  let done_rise = 0
  let clock_fall = 0
  meas tran window_fall when v(xdut.window)=$&half fall=1 td=$&t0 > /dev/null
  meas tran done_rise when v(done)=$&half rise=1 td=$&t0 > /dev/null
  meas tran clock_fall when v(clk_int)=$&half fall=1 td=$&t0 > /dev/null
  if (window_fall le t0 + 1.3e-9) | (window_fall ge t0 + 5.3e-9)
    echo cycle $&cycle: window did not close before the clock fell
    let bad = 1
    let window_fall = t0 + 5.3e-9
  end
  if (done_rise le window_fall) | (done_rise ge t0 + 10e-9)
    echo cycle $&cycle: done did not rise after the window closed
    let bad = 1
    let done_rise = t0 + 4.3e-9
  end
  let done_delay = (done_rise - window_fall)*1e12
  if bad eq 0
    if done_delay lt done_delay_min_ps
      let const.done_delay_min_ps = done_delay
    end
    if done_delay gt done_delay_max_ps
      let const.done_delay_max_ps = done_delay
    end
  end

  * Count the ring's steps before the window closed
  * Each step moves one of the eight nodes behind taps 0 to 7, so the phase boundary that the stop
  * passed last is the count of their crossings.
  let first = mean(time lt (t0 + 0.5e-9))*length(time)
  let last = mean(time lt window_fall)*length(time)
  let after_first = first + 1
  let before_last = last - 1
  let steps = 0
  foreach node xdut.a0 xdut.b1 xdut.a2 xdut.b3 xdut.a4 xdut.b5 xdut.a6 xdut.b7
    let level = v($node) gt half
    let change = abs(level[after_first, last] - level[first, before_last])
    let steps = steps + mean(change)*length(change)
  end
  let steps = floor(steps + 0.5)
  let phase_stop = steps % 16
  let phase_next = (steps + 1) % 16

  * Read the taps at the earliest and the latest capture
  let phase_read = vector(2)
  let read = 0
  repeat 2
    let at = done_rise + capture_early
    if read eq 1
      let at = done_rise + capture_late
    end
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

    * Decode the thermometer of tap[7:0], which the logic reads, 16 stands for a bubble
    * A stage caught mid-swing can leave both its taps alike. The logic reads one side of each stage, so
    * such a read is counted apart as undecided rather than as bad.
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
      let undecided = 1
    end
    let phase_read[read] = phase
    if (phase ne phase_stop) & (phase ne phase_next)
      let bad = 1
    end
    if v(done)[index] lt half
      echo cycle $&cycle: done low at a capture
      let bad = 1
    end
    let read = read + 1
  end

  * Check the flags at the falling clock, and that ring_rst cleared them before the next start
  let sign_expected = cycle % 2
  let index = mean(time lt clock_fall)*length(time)
  if (v(done)[index] lt half) | ((v(sign)[index] gt half) ne sign_expected)
    echo cycle $&cycle: flags wrong at the falling clock
    let bad = 1
  end
  let index = mean(time lt (t0 + 10.25e-9))*length(time)
  if (v(done)[index] gt half) | (v(sign)[index] gt half)
    echo cycle $&cycle: flags not cleared before the next start
    let bad = 1
  end

  let const.undecided_reads = undecided_reads + undecided
  let early = phase_read[0]
  let late = phase_read[1]
  echo cycle $&cycle stop after $&steps steps reads $&early then $&late, done $&done_delay ps after close, undecided $&undecided, bad $&bad
  let const.bad_reads = bad_reads + bad
  let cycle = cycle + 1
end
destroy all
setplot const

print stage_ps
print done_delay_min_ps
print done_delay_max_ps
print undecided_reads
print bad_reads
.endc

.end
