slope_presc23_1: largest CLK slew at which presc23_1 still divides by 2 and by 3
* ----------------------------------------------------------------------------
* slope_presc23_1.sp
* Schematic largest 20-80 % CLK slew that presc23_1 divides
* ----------------------------------------------------------------------------

* A sizing deck, run by benches/sizing/run.py on the CDL, in the frame and
* with the judgement of benches/slope_tspc_dff_1.sp. CLK runs at 100 MHz with
* linear ramps, so the 20-80 % slew is 0.6 of the ramp. Rising ramp k starts
* at (k + 1) periods. Edges 0 to 7 settle the cells and the 16 cycles from
* edge 8 are judged.
*
* Two copies share the clock, both started in state S1, S2 = 00. DIV2 has
* MC = 0, so Q after edge k is 1 for odd k. DIV3 has MC = 1, so Q after edge
* k is 1 when k is one more than a multiple of 3, and edges 3, 6, 9 and so
* on hold Q low. A Q that moves must go from within 20 % of one rail to
* within 20 % of the other and move back against that swing by less than
* 20 % of VDD in all. A held Q must stay within 20 % of VDD of its rail for
* the whole cycle.

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param period    = 10n
.param slew      = 2n
.param ramp      = {slew / 0.6}

VDD VDD 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} {period} {ramp} {ramp} {period / 2 - ramp} {period})

VMC MC 0 {vdd}

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

XDIV2 CLK 0 Q_DIV2 VDD 0 presc23_1
XDIV3 CLK MC Q_DIV3 VDD 0 presc23_1
XLOAD2 LOAD2 Q_DIV2 VDD 0 sg13g2_inv_1
XLOAD3 LOAD3 Q_DIV3 VDD 0 sg13g2_inv_1

.ic v(xdiv2.S1)=0 v(xdiv2.QB)={vdd} v(xdiv3.S1)=0 v(xdiv3.QB)={vdd}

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
  let rail     = v(vdd)[0]
  let points   = length(time)
  let bad2     = 0
  let bad3     = 0
  let worst    = 0
  let k        = settle
  while k lt settle + judged
    let opening = (k + 1) * period
    let first   = mean(time lt opening) * points
    let final   = mean(time le opening + period) * points - 1
    let earlier = k - 1
    foreach modulus 2 3
      if $modulus eq 2
        let now = k - 2 * floor(k / 2)
        let was = earlier - 2 * floor(earlier / 2)
      else
        let now = (k - 3 * floor(k / 3)) eq 1
        let was = (earlier - 3 * floor(earlier / 3)) eq 1
      end
      let w      = v(q_div$modulus)[$&first, $&final]
      let inner  = length(w) - 1
      let prior  = inner - 1
      let start  = w[0]
      let finish = w[$&inner]
      let wrong  = 0
      if now eq was
        let excursion = vecmax(abs(w - now * rail))
        if excursion gt worst
          let worst = excursion
        end
        if excursion gt 0.2 * rail
          let wrong = 1
        end
      else
        let left    = abs(start - was * rail) lt 0.2 * rail
        let arrived = abs(finish - now * rail) lt 0.2 * rail
        let moved   = mean(abs(w[1, $&inner] - w[0, $&prior])) * inner
        let back    = (moved - abs(finish - start)) / 2
        if (left eq 0) | (arrived eq 0) | (back gt 0.2 * rail)
          let wrong = 1
        end
      end
      if $modulus eq 2
        let bad2 = bad2 + wrong
      else
        let bad3 = bad3 + wrong
      end
    end
    let k = k + 1
  end
  let slew_ps = slew * 1e12
  let bad     = bad2 + bad3
  let worst   = 100 * worst / rail
  if bad eq 0
    echo "slope_presc23_1 step $&attempt: slew $&slew_ps ps divides, held Q moves $&worst % of VDD"
  else
    echo "slope_presc23_1 step $&attempt: slew $&slew_ps ps fails in $&bad2 cycles by 2 and $&bad3 by 3, held Q moves $&worst % of VDD"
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
