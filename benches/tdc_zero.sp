TDC zero offset from the first count transitions and one near full scale

.include ../circuit/gro_tdc.spice
.include sg13g2_stdcell.spice

.param gap=100p pfirst=0

Vdd vdd 0 {vdd}
Vss vss 0 0

* Bench sources with 50 ps edges
* The ring is released at 0.3 ns and the first core edge comes at 0.7 ns, the second one gap later.
* pfirst = 1 makes outp the first edge.
Vclk  clk_src  0 pwl(0 0 0.3n 0 0.35n {vdd})
Vrst  rst_src  0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
Voutp outp_src 0 pwl(0 0 {0.7n + gap * (1 - pfirst)} 0 {0.75n + gap * (1 - pfirst)} {vdd})
Voutn outn_src 0 pwl(0 0 {0.7n + gap * pfirst} 0 {0.75n + gap * pfirst} {vdd})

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

.save v(vdd) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7)

.control
* Keep the search state in the constants plot, because each run makes a new plot
setplot const
let far_gap = 1.1e-9
let ref_gap = 0.1e-9
let settle = 1.4e-9
let order = 0
let stage = 0
let gap_now = 0
let count = 0
let crossings = 0
let settled = 0
let levels = vector(8)
let far_count = 0
let step_guess = 0
let tolerance = 0
let far_tolerance = 0
let low_gap = 0
let low_count = 0
let high_gap = 0
let high_count = 0
let runs = 0

* Search each order in turn
* Stages: 0 far gap, 1 reference gap, 2 and 3 ends of the near bracket, 4 near bisection,
* 5 far end of the far bracket, 6 far bisection. The second order keeps the first one's step guess.
while order lt 2
  if stage eq 0
    let gap_now = far_gap
  end
  if stage eq 1
    let gap_now = ref_gap
  end
  if stage eq 2
    let gap_now = low_gap
  end
  if (stage eq 3) | (stage eq 5)
    let gap_now = high_gap
  end
  if (stage eq 4) | (stage eq 6)
    let gap_now = (low_gap + high_gap)/2
  end

  * Run one conversion
  let stop_time = 0.7e-9 + gap_now + settle
  alterparam gap = $&gap_now
  alterparam pfirst = $&order
  reset
  tran 2p $&stop_time 0 20p

  * Count the steps from the final tap levels and the crossings of the lower eight taps
  let half = 0.5*v(vdd)[0]
  let last = length(time) - 1
  let before = last - 1
  let late = mean(time lt (time[last] - 0.25e-9))*length(time)
  let total = 0
  let moved = 0
  let bit = 0
  foreach node tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
    let level = v($node) gt half
    let change = abs(level[1,last] - level[0,before])
    let total = total + mean(change)*length(change)
    let moved = moved + abs(level[last] - level[late])
    let const.levels[bit] = level[last]
    let bit = bit + 1
  end
  let const.crossings = total
  let const.settled = moved eq 0
  destroy all
  setplot const
  let runs = runs + 1
  let ones = mean(levels)*8
  let phase = ones
  if levels[7] gt 0.5
    let phase = (16 - ones) % 16
  end
  let count = phase + 16*floor((crossings - phase)/16 + 0.5)

  * Record the run
  let gap_ps = gap_now*1e12
  let l0 = levels[0]
  let l1 = levels[1]
  let l2 = levels[2]
  let l3 = levels[3]
  let l4 = levels[4]
  let l5 = levels[5]
  let l6 = levels[6]
  let l7 = levels[7]
  echo "$&order $&gap_ps $&count $&crossings $&settled $&l0 $&l1 $&l2 $&l3 $&l4 $&l5 $&l6 $&l7" >> tdc_zero_runs.txt
  echo run $&runs order $&order gap $&gap_ps ps count $&count

  * Move the search on
  let next = stage + 1
  if stage eq 0
    let far_count = count
    if order eq 1
      let next = 2
      let low_gap = 0.5*step_guess
      let high_gap = 1.5*step_guess
    end
  end
  if stage eq 1
    * Bracket the transition between half a step and one and a half steps
    let step_guess = (far_gap - ref_gap)/(far_count - count)
    let tolerance = step_guess/30
    let far_tolerance = step_guess/6
    let low_gap = 0.5*step_guess
    let high_gap = 1.5*step_guess
  end
  if stage eq 2
    let low_count = count
  end
  if stage eq 3
    let high_count = count
    if high_count eq low_count
      let next = 5
    end
  end
  if (stage eq 4) | (stage eq 6)
    let next = stage
    if count eq low_count
      let low_gap = gap_now
    else
      let high_gap = gap_now
      let high_count = count
    end
  end
  if stage eq 5
    let high_count = count
    let next = 6
    if high_count eq low_count
      let next = 7
    end
  end
  if ((stage eq 3) | (stage eq 4)) & (next lt 5) & ((high_gap - low_gap) le tolerance)
    let next = 5
  end
  if next eq 5
    * Bracket the transition above the far gap
    * The bracket is half a step wider than the step guess, which can fall short of a true step.
    let low_gap = far_gap
    let low_count = far_count
    let high_gap = far_gap + 1.5*step_guess
  end
  if (stage eq 6) & ((high_gap - low_gap) le far_tolerance)
    let next = 7
  end
  let stage = next
  if stage eq 7
    let stage = 0
    let order = order + 1
  end
end
echo search took $&runs runs
.endc

.end
