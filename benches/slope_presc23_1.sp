slope_presc23_1: largest CLK slew at which presc23_1 still divides by 2 and by 3
* ----------------------------------------------------------------------------
* slope_presc23_1.sp
* Largest 20-80 % CLK slew that presc23_1 divides
* ----------------------------------------------------------------------------

* CLK runs at 100 MHz with linear ramps, so the 20-80 % slew is 0.6 of the
* ramp. Rising ramp k starts at (k + 1) periods. Edges 0 to 7 settle the
* cells from whatever state they start in, and the 24 cycles from edge 8 are
* judged, a whole number of output periods for N = 2 and for N = 3.
*
* BY2 runs with MC = 0 and BY3 with MC = 1 on the same clock. For each, the
* rising crossings of Q through VDD/2 must fall one in every N judged
* cycles, exactly N cycles apart, so the phase is read from Q and no start
* state is assumed. Q must rise above 80 % of VDD in the cycle of its rising
* crossing and fall below 20 % in the rest of that output period. BY3 also
* holds Q low from state S1,S2 = 00 to 10, in the second cycle after each
* rising crossing, and Q may move there by less than 20 % of VDD.

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param period = 10n
.param slew   = 2n
.param ramp   = {slew / 0.6}

VDD VDD 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} {period} {ramp} {ramp} {period / 2 - ramp} {period})

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

* Each Q drives one kit inverter and the CLK pin of a further presc23_1,
* which the second review's case 2 asks of every presc23_1 bench
XBY2 CLK 0 Q_BY2 VDD 0 presc23_1
XLOAD_BY2 LOAD_BY2 Q_BY2 VDD 0 sg13g2_inv_1
XNEXT_BY2 Q_BY2 0 NEXT_BY2 VDD 0 presc23_1

XBY3 CLK VDD Q_BY3 VDD 0 presc23_1
XLOAD_BY3 LOAD_BY3 Q_BY3 VDD 0 sg13g2_inv_1
XNEXT_BY3 Q_BY3 VDD NEXT_BY3 VDD 0 presc23_1

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------

* The top of the window is tried first and then the bottom, so that a cell
* that works at 2 ns prints 2000 and one that fails at 50 ps prints 50. Only
* then does the bisection of 8 steps run, about 8 ps apart at its end. The
* step is capped at 10 ps and the judgement reads the solver's own points,
* because the pulse on a held Q is narrow. The run goes 3 periods past the
* judged cycles, so that the output period of the last judged crossing
* closes inside it.

.control
let bottom    = 50e-12
let top       = 2e-9
let period    = 10e-9
let longest   = 10e-12
let settle    = 8
let judged    = 24
let steps     = 8
let stop_time = (settle + judged + 3.1) * period

let passing   = bottom
let failing   = top
let slew      = top
let attempt   = 0
let figure    = -1

while attempt lt steps + 2
  alterparam slew = $&slew
  reset
  tran $&longest $&stop_time 0 $&longest

  let rail   = v(vdd)[0]
  let points = length(time)
  let worst  = 0

  foreach modulus 2 3
    let bad   = 0
    let rises = 0
    let last  = -1
    let k     = settle
    while k lt settle + judged
      let opening = (k + 1) * period
      let first   = mean(time lt opening) * points
      let final   = mean(time le opening + period) * points - 1
      let w       = v(q_by$modulus)[$&first, $&final]
      let inner   = length(w) - 1
      let prior   = inner - 1

      * Rising crossings in this cycle
      let up     = (w[1, $&inner] gt 0.5 * rail) - (w[0, $&prior] gt 0.5 * rail)
      let rising = mean(up gt 0.5) * inner
      if rising gt 1.5
        let bad = bad + 1
      end
      if (rising gt 0.5) & (rising lt 1.5)
        if (last ge 0) & (abs(k - last - $modulus) gt 0.5)
          let bad = bad + 1
        end
        let last  = k
        let rises = rises + 1

        * High in this cycle, low in the rest of the output period
        if vecmax(w) lt 0.8 * rail
          let bad = bad + 1
        end
        let low_first = mean(time lt opening + period) * points
        let low_final = mean(time le opening + $modulus * period) * points - 1
        if vecmin(v(q_by$modulus)[$&low_first, $&low_final]) gt 0.2 * rail
          let bad = bad + 1
        end

        * Held low from 00 to 10
        if $modulus eq 3
          let held_first = mean(time lt opening + 2 * period) * points
          let held_final = mean(time le opening + 3 * period) * points - 1
          let excursion  = vecmax(abs(v(q_by3)[$&held_first, $&held_final]))
          if excursion gt worst
            let worst = excursion
          end
          if excursion gt 0.2 * rail
            let bad = bad + 1
          end
        end
      end
      let k = k + 1
    end

    * Whole output periods
    if abs(rises - judged / $modulus) gt 0.5
      let bad = bad + 1
    end
    let bad_$modulus = bad
  end

  let slew_ps = slew * 1e12
  let bad     = bad_2 + bad_3
  let worst   = 100 * worst / rail
  if bad eq 0
    echo "slope_presc23_1 step $&attempt: slew $&slew_ps ps divides by 2 and 3, held Q moves $&worst % of VDD"
  else
    echo "slope_presc23_1 step $&attempt: slew $&slew_ps ps fails $&bad_2 checks by 2 and $&bad_3 by 3, held Q moves $&worst % of VDD"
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
