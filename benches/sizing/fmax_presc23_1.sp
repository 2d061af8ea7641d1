fmax_presc23_1: highest CLK rate at which presc23_1 divides by 2 and by 3
* ----------------------------------------------------------------------------
* fmax_presc23_1.sp
* Schematic fmax of presc23_1 at both moduli
* ----------------------------------------------------------------------------

* A sizing deck, run by benches/sizing/run.py on the CDL. Three copies start
* from the states S1, S2 = 00, 10 and 01 and share one CLK, which comes
* through a kit sg13g2_inv_2. Each Q drives the CLK pin of a further copy,
* the driver and load of the plan's section 9.
*
* A cycle is judged by Q sampled as the next rising edge starts. Every run
* of N samples, N = 2 with MC = 0 and 3 with MC = 1, holds exactly one high
* sample, and between two samples Q crosses VDD/2 once in the direction they
* give, or not at all. Q must also reach 10 % and 90 % of VDD within every N
* cycles. Edges 0 to 7 settle the copies and the 24 cycles after them are
* judged. The deck prints the rate of each modulus and the lower of the two.

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param period = 1n
.param ramp   = {50p / 0.6}
.param mc     = 0

VDD VDD 0 {vdd}
VMC MC 0 {mc * vdd}
VIN IN 0 PULSE({vdd} 0 {period / 2} {ramp} {ramp} {period / 2 - ramp} {period})
XDRIVE CLK IN VDD 0 sg13g2_inv_2

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

XDUT0 CLK MC Q0 VDD 0 presc23_1
XDUT1 CLK MC Q1 VDD 0 presc23_1
XDUT2 CLK MC Q2 VDD 0 presc23_1

XNEXT0 Q0 0 NEXT0 VDD 0 presc23_1
XNEXT1 Q1 0 NEXT1 VDD 0 presc23_1
XNEXT2 Q2 0 NEXT2 VDD 0 presc23_1

* Start states, S1 on its own node and S2 as !QB
.ic v(xdut0.S1)=0      v(xdut0.QB)={vdd}
.ic v(xdut1.S1)={vdd}  v(xdut1.QB)={vdd}
.ic v(xdut2.S1)=0      v(xdut2.QB)=0

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------

* For each modulus the lowest rate must pass and the highest fail before a
* log bisection of 7 steps, about 5 % apart at its end.

.control
set num_threads=1
let bottom  = 0.5e9
let top     = 16e9
let settle  = 8
let judged  = 24
let steps   = 7
let figures = vector(2)

foreach modulus 0 1
  alterparam mc = $modulus
  let span    = 2 + $modulus
  let passing = bottom
  let failing = top
  let rate    = bottom
  let attempt = 0
  let figure  = -1

  while attempt lt steps + 2
    let period  = 1 / rate
    let longest = period / 50
    let first   = longest
    if first gt 10e-12
      let first = 10e-12
    end
    let stop    = (settle + judged + 2) * period
    alterparam period = $&period
    reset
    tran $&first $&stop 0 $&longest

    let rail   = v(vdd)[0]
    let points = length(time)
    let bad    = 0
    foreach copy 0 1 2

      * Samples as edges settle - 1 to settle + judged start
      let samples = vector(judged + 1)
      let highs   = vector(judged + 1)
      let lows    = vector(judged + 1)
      let k       = settle - 1
      let before  = -1
      while k lt settle + judged
        let index  = mean(time lt (k + 1.5) * period) * points
        let high   = v(q$copy)[$&index] gt 0.5 * rail
        let window = k - settle + 1
        let samples[$&window] = high
        if window gt 0
          let last = samples[$&window - 1]
          let highs[$&window] = vecmax(v(q$copy)[$&before, $&index])
          let lows[$&window]  = vecmin(v(q$copy)[$&before, $&index])

          * Crossings since the last sample, counted from means and so
          * compared with a margin
          let w      = v(q$copy)[$&before, $&index] gt 0.5 * rail
          let inner  = length(w) - 1
          let prior  = inner - 1
          let change = w[1, $&inner] - w[0, $&prior]
          let rises  = mean(change gt 0) * inner
          let falls  = mean(change lt 0) * inner
          if (abs(rises - (high gt last)) gt 0.5) | (abs(falls - (high lt last)) gt 0.5)
            let bad = bad + 1
          end
        end
        let before = index
        let k      = k + 1
      end

      * One high sample and a full swing in every N cycles
      let k = span
      while k le judged
        let first = k - span + 1
        if abs(mean(samples[$&first, $&k]) * span - 1) gt 0.5
          let bad = bad + 1
        end
        if (vecmax(highs[$&first, $&k]) lt 0.9 * rail) | (vecmin(lows[$&first, $&k]) gt 0.1 * rail)
          let bad = bad + 1
        end
        let k = k + 1
      end
    end

    let rate_ghz = rate / 1e9
    if bad eq 0
      echo "fmax_presc23_1 step $&attempt: MC = $modulus, $&rate_ghz GHz divides by $&span"
    else
      echo "fmax_presc23_1 step $&attempt: MC = $modulus, $&rate_ghz GHz fails in $&bad checks"
    end

    * Next rate
    set failures = "$&bad"
    setplot const
    let divides = $failures eq 0
    if attempt eq 0
      if divides eq 0
        let figure = 0
      end
      let rate = top
    end
    if attempt eq 1
      if divides
        let figure = top
      end
      let rate = sqrt(passing * failing)
    end
    if attempt gt 1
      if divides
        let passing = rate
      else
        let failing = rate
      end
      let rate = sqrt(passing * failing)
    end
    destroy all
    let attempt = attempt + 1
    if figure ge 0
      let attempt = steps + 2
    end
  end

  if figure lt 0
    let figure = passing
  end
  let figures[$modulus] = figure / 1e9
  let value = figure / 1e9
  echo "fmax_ghz_mc$modulus = $&value"
end

let fmax_ghz = vecmin(figures)
echo "fmax_ghz = $&fmax_ghz"
.endc

.end
