held_q_presc23_1: Q held low from state 00 to 10 with MC = 1
* ----------------------------------------------------------------------------
* held_q_presc23_1.sp
* Held-Q excursion of presc23_1 dividing by 3
* ----------------------------------------------------------------------------

* With MC = 1 the states S1,S2 run 01, 00, 10, so Q = S2 is captured low
* twice: the edge from 00 to 10, the second after each rising crossing of Q,
* holds Q low. With MC = 0 no edge holds Q, so both copies run with MC = 1,
* one on a 50 ps edge at 2 GHz and one on a 250 ps edge at 1 GHz.
*
* Capture edge k starts its rising ramp at (k + 1) periods. Edges 0 to 5
* settle the cells from whatever state they start in, and the 12 cycles from
* edge 6 are judged. Each copy must divide by 3 there, its rising crossings
* of VDD/2 one in every 3 cycles and 3 cycles apart. A copy that doesn't
* prints no figure, because its held cycles can't be told.

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

.param fast_period = 500p
.param fast_ramp   = {50p / 0.6}
.param slow_period = 1n
.param slow_ramp   = {250p / 0.6}

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

VDD VDD 0 {vdd}

* ----------------------------------------------------------------------------
* Fast edge, 2 GHz
* ----------------------------------------------------------------------------

VCLK_FAST CLK_FAST 0 PULSE(0 {vdd} {fast_period} {fast_ramp} {fast_ramp}
+                          {fast_period / 2 - fast_ramp} {fast_period})

* Q drives the CLK pin of a further presc23_1, as the second review's case 2
* asks of every presc23_1 bench
XFAST CLK_FAST VDD Q_FAST VDD 0 presc23_1
XNEXT_FAST Q_FAST VDD NEXT_FAST VDD 0 presc23_1

* ----------------------------------------------------------------------------
* Slow edge, 1 GHz
* ----------------------------------------------------------------------------

VCLK_SLOW CLK_SLOW 0 PULSE(0 {vdd} {slow_period} {slow_ramp} {slow_ramp}
+                          {slow_period / 2 - slow_ramp} {slow_period})

XSLOW CLK_SLOW VDD Q_SLOW VDD 0 presc23_1
XNEXT_SLOW Q_SLOW VDD NEXT_SLOW VDD 0 presc23_1

* ----------------------------------------------------------------------------
* Held cycles
* ----------------------------------------------------------------------------

.control
let period_fast = 500e-12
let period_slow = 1e-9
let settle      = 6
let judged      = 12
let stop_time   = (settle + judged + 3.1) * period_slow

tran 2p $&stop_time

let rail    = v(vdd)[0]
let points  = length(time)
let divides = 1
let worst   = 0

foreach clock fast slow
  let period = period_$clock
  let rises  = 0
  let last   = -1
  let bad    = 0
  let k      = settle
  while k lt settle + judged
    let opening = (k + 1) * period
    let first   = mean(time lt opening) * points
    let final   = mean(time le opening + period) * points - 1
    let w       = v(q_$clock)[$&first, $&final]
    let inner   = length(w) - 1
    let prior   = inner - 1

    * Rising crossings in this cycle
    let up     = (w[1, $&inner] gt 0.5 * rail) - (w[0, $&prior] gt 0.5 * rail)
    let rising = mean(up gt 0.5) * inner
    if rising gt 1.5
      let bad = bad + 1
    end
    if (rising gt 0.5) & (rising lt 1.5)
      if (last ge 0) & (abs(k - last - 3) gt 0.5)
        let bad = bad + 1
      end
      let last  = k
      let rises = rises + 1

      * Held low from 00 to 10
      let held_first = mean(time lt opening + 2 * period) * points
      let held_final = mean(time le opening + 3 * period) * points - 1
      let excursion  = vecmax(abs(v(q_$clock)[$&held_first, $&held_final]))
      if excursion gt worst
        let worst = excursion
      end
    end
    let k = k + 1
  end
  if (bad gt 0) | (abs(rises - judged / 3) gt 0.5)
    let divides = 0
    echo "held_q_presc23_1: Q of the $clock copy does not divide by 3, $&rises rising crossings in $&judged cycles"
  end
end

if divides
  let held_excursion_pct = 100 * worst / rail
  echo "held_excursion_pct = $&held_excursion_pct"
end
.endc

.end
