slope_tspc_div2_1: largest CLK slew at which tspc_div2_1 still divides by 2
* ----------------------------------------------------------------------------
* slope_tspc_div2_1.sp
* Largest 20-80 % CLK slew that tspc_div2_1 divides
* ----------------------------------------------------------------------------

* CLK runs at 100 MHz with linear ramps, so the 20-80 % slew is 0.6 of the
* ramp. Rising ramp k starts at (k + 1) periods. Edges 0 to 7 settle the cell
* and the 16 cycles from edge 8 are judged. Q must toggle in every judged
* cycle, from within 20 % of one rail to within 20 % of the other, and the
* total distance it moves back against that swing must stay under 20 % of
* VDD. A cell that divides by 1 ends its cycle where it began and fails.

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param period = 10n
.param slew   = 2n
.param ramp   = {slew / 0.6}

VDD VDD 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} {period} {ramp} {ramp} {period / 2 - ramp} {period})

* ----------------------------------------------------------------------------
* Cell
* ----------------------------------------------------------------------------

* Q drives one kit inverter, as in the flip-flop's toggle loop
XDUT CLK Q VDD 0 tspc_div2_1
XLOAD LOAD Q VDD 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------

* The top of the window is tried first and then the bottom, so that a cell
* that works at 2 ns prints 2000 and one that fails at 50 ps prints 50. Only
* then does the bisection of 8 steps run, about 8 ps apart at its end.
* The judgement reads the solver's own points, with the step capped at
* 10 ps, because the pulse on a held Q is narrow. At the typical corner and
* 125 C this gave the flip-flop the figure of a 5 ps cap, 431 ps, where a
* 50 ps cap read on 10 ps samples gave 538 ps.

.control
let bottom   = 50e-12
let top      = 2e-9
let period   = 10e-9
let longest  = 10e-12
let settle   = 8
let judged   = 16
let steps    = 8
let stop_time = (settle + judged + 1.1) * period

let passing  = bottom
let failing  = top
let slew     = top
let attempt  = 0
let figure   = -1

while attempt lt steps + 2
  alterparam slew = $&slew
  reset
  tran $&longest $&stop_time 0 $&longest

  * Judged cycles
  let rail   = v(vdd)[0]
  let points = length(time)
  let bad   = 0
  let k     = settle
  while k lt settle + judged
    let opening = (k + 1) * period
    let first   = mean(time lt opening) * points
    let final   = mean(time le opening + period) * points - 1
    let w       = v(q)[$&first, $&final]
    let inner = length(w) - 1
    let prior = inner - 1
    let start  = w[0]
    let finish = w[$&inner]
    let swung = ((start lt 0.2 * rail) & (finish gt 0.8 * rail)) | ((start gt 0.8 * rail) & (finish lt 0.2 * rail))
    let moved = mean(abs(w[1, $&inner] - w[0, $&prior])) * inner
    let back  = (moved - abs(finish - start)) / 2
    if (swung eq 0) | (back gt 0.2 * rail)
      let bad = bad + 1
    end
    let k = k + 1
  end
  let slew_ps = slew * 1e12
  if bad eq 0
    echo "slope_tspc_div2_1 step $&attempt: slew $&slew_ps ps divides"
  else
    echo "slope_tspc_div2_1 step $&attempt: slew $&slew_ps ps fails in $&bad cycles"
  end

  * Next slew
  set failures = "$&bad"
  setplot const
  let divides = $failures eq 0
  if attempt eq 0
    if divides
      let figure = top
    end
    let slew = bottom
  end
  if attempt eq 1
    if divides eq 0
      let figure = bottom
    end
    let slew = (passing + failing) / 2
  end
  if attempt gt 1
    if divides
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
