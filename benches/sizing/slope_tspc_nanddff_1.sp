slope_tspc_nanddff_1: largest CLK slew at which tspc_nanddff_1 still captures
* ----------------------------------------------------------------------------
* slope_tspc_nanddff_1.sp
* Schematic largest 20-80 % CLK slew that tspc_nanddff_1 captures
* ----------------------------------------------------------------------------

* A sizing deck, run by benches/sizing/run.py on the CDL, in the frame and
* with the judgement of benches/slope_tspc_dff_1.sp. CLK runs at 100 MHz with
* linear ramps, so the 20-80 % slew is 0.6 of the ramp. Rising ramp k starts
* at (k + 1) periods. Edges 0 to 7 settle the cells and the 16 cycles from
* edge 8 are judged.
*
* Two flip-flops share the clock. LOOP toggles with A = Q and B = VDD. HELD
* takes A = 1, 1, 0, 1 and B = 1, 1, 1, 0 and so captures 0, 0, 1, 1, which
* shows the pulse that a held Q can take at the rising edge. A toggling Q
* must go from within 20 % of one rail to within 20 % of the other and move
* back against that swing by less than 20 % of VDD in all. A held Q must
* stay within 20 % of VDD of its rail for the whole cycle.

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param period    = 10n
.param slew      = 2n
.param ramp      = {slew / 0.6}
.param data_ramp = {50p / 0.6}

VDD VDD 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} {period} {ramp} {ramp} {period / 2 - ramp} {period})

* The inputs of HELD move 1 ns before a rising ramp starts, after the
* slowest falling ramp has ended. A is low for edge 2 and B for edge 3 of
* every four.
VA A_HELD 0 PULSE({vdd} 0 {2.9 * period} {data_ramp} {data_ramp}
+                 {period - data_ramp} {4 * period})
VB B_HELD 0 PULSE({vdd} 0 {3.9 * period} {data_ramp} {data_ramp}
+                 {period - data_ramp} {4 * period})

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

XLOOP CLK Q_LOOP VDD Q_LOOP VDD 0 tspc_nanddff_1
XLOOP_LOAD LOOP_LOAD Q_LOOP VDD 0 sg13g2_inv_1

* Q of HELD drives the same kit inverter load
XHELD CLK A_HELD B_HELD Q_HELD VDD 0 tspc_nanddff_1
XLOAD LOAD Q_HELD VDD 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------

* The top of the window is tried first and then the bottom, so that a cell
* that works at 2 ns prints 2000 and one that fails at 50 ps prints 50. Only
* then does the bisection of 8 steps run, about 8 ps apart at its end. The
* judgement reads the solver's own points, with the step capped at 10 ps.

.control
set num_threads=1
let bottom    = 50e-12
let top       = 2e-9
let period    = 10e-9
let longest   = 10e-12
let settle    = 8
let judged    = 16
let steps     = 8
let stop_time = (settle + judged + 1.1) * period

let passing   = bottom
let failing   = top
let slew      = top
let attempt   = 0
let figure    = -1

while attempt lt steps + 2
  alterparam slew = $&slew
  reset
  tran $&longest $&stop_time 0 $&longest

  * Judged cycles
  let rail      = v(vdd)[0]
  let points    = length(time)
  let loop_bad  = 0
  let held_bad  = 0
  let worst     = 0
  let k         = settle
  while k lt settle + judged
    let opening = (k + 1) * period
    let first   = mean(time lt opening) * points
    let final   = mean(time le opening + period) * points - 1
    let before  = mean(time lt opening - period) * points

    * Toggle loop
    let w      = v(q_loop)[$&first, $&final]
    let inner  = length(w) - 1
    let prior  = inner - 1
    let start  = w[0]
    let finish = w[$&inner]
    let swung  = ((start lt 0.2 * rail) & (finish gt 0.8 * rail)) | ((start gt 0.8 * rail) & (finish lt 0.2 * rail))
    let moved  = mean(abs(w[1, $&inner] - w[0, $&prior])) * inner
    let back   = (moved - abs(finish - start)) / 2
    if (swung eq 0) | (back gt 0.2 * rail)
      let loop_bad = loop_bad + 1
    end

    * Pattern, !(A & B) at the start of this ramp and the last
    let now    = 1 - (v(a_held)[$&first] gt 0.5 * rail) * (v(b_held)[$&first] gt 0.5 * rail)
    let was    = 1 - (v(a_held)[$&before] gt 0.5 * rail) * (v(b_held)[$&before] gt 0.5 * rail)
    let w      = v(q_held)[$&first, $&final]
    let start  = w[0]
    let finish = w[$&inner]
    if now eq was
      let excursion = vecmax(abs(w - now * rail))
      if excursion gt worst
        let worst = excursion
      end
      if excursion gt 0.2 * rail
        let held_bad = held_bad + 1
      end
    else
      let left    = abs(start - was * rail) lt 0.2 * rail
      let arrived = abs(finish - now * rail) lt 0.2 * rail
      let moved   = mean(abs(w[1, $&inner] - w[0, $&prior])) * inner
      let back    = (moved - abs(finish - start)) / 2
      if (left eq 0) | (arrived eq 0) | (back gt 0.2 * rail)
        let held_bad = held_bad + 1
      end
    end
    let k = k + 1
  end
  let slew_ps = slew * 1e12
  let bad     = loop_bad + held_bad
  let worst   = 100 * worst / rail
  if bad eq 0
    echo "slope_tspc_nanddff_1 step $&attempt: slew $&slew_ps ps captures, held Q moves $&worst % of VDD"
  else
    echo "slope_tspc_nanddff_1 step $&attempt: slew $&slew_ps ps fails in $&loop_bad toggle and $&held_bad pattern cycles, held Q moves $&worst % of VDD"
  end

  * Next slew
  set failures = "$&bad"
  setplot const
  let captures = $failures eq 0
  if attempt eq 0
    if captures
      let figure = top
    end
    let slew = bottom
  end
  if attempt eq 1
    if captures eq 0
      let figure = bottom
    end
    let slew = (passing + failing) / 2
  end
  if attempt gt 1
    if captures
      let passing = slew
    else
      let failing = slew
    end
    let slew = (passing + failing) / 2
  end
  destroy all
  let attempt = attempt + 1
  if figure gt 0
    let attempt = steps + 2
  end
end

if figure lt 0
  let figure = passing
end
let clk_slew_ps = figure * 1e12
echo "clk_slew_ps = $&clk_slew_ps"
.endc

.end
