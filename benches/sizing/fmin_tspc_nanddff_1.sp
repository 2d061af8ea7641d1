fmin_tspc_nanddff_1: lowest CLK rate at which a tspc_nanddff_1 toggle loop divides by 2
* ----------------------------------------------------------------------------
* fmin_tspc_nanddff_1.sp
* Schematic fmin of tspc_nanddff_1 in a toggle loop
* ----------------------------------------------------------------------------

* A sizing deck, run by benches/sizing/run.py on the CDL. The cell toggles
* with A = Q and B = VDD, so only one pull-up of the NAND is on. CLK comes
* through a kit sg13g2_inv_2 and Q drives the CLK pin of a second copy, the
* driver and load of the plan's section 9.
*
* A cycle is judged by Q sampled as the next rising edge starts. Samples
* must alternate about VDD/2, and between two samples Q crosses VDD/2 once,
* in the direction they give. Q must also reach 10 % and 90 % of VDD in
* every two cycles, one output period. Edges 0 to 7 settle the loop and the
* 24 cycles after them are judged.

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param period = 1n
.param ramp   = {50p / 0.6}

VDD VDD 0 {vdd}
VIN IN 0 PULSE({vdd} 0 {period / 2} {ramp} {ramp} {period / 2 - ramp} {period})
XDRIVE CLK IN VDD 0 sg13g2_inv_2

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

XDUT  CLK Q VDD Q VDD 0 tspc_nanddff_1
XNEXT Q VDD VDD NEXT VDD 0 tspc_nanddff_1

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------

* Run it at 125 C, where the fast process leaks most. The highest rate must
* pass, or the deck prints no figure, and the lowest is tried next, so that
* a cell that still divides there prints 0.25. A log bisection of 7 steps
* follows, about 4 % apart at its end.

.control
set num_threads=1
let bottom  = 0.25e6
let top     = 32e6
let settle  = 8
let judged  = 24
let steps   = 7

let passing = top
let failing = bottom
let rate    = top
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

  * Samples as edges settle - 1 to settle + judged start
  let rail    = v(vdd)[0]
  let points  = length(time)
  let bad     = 0
  let k       = settle - 1
  let before  = -1
  let last    = -1
  let highs   = vector(judged + 1)
  let lows    = vector(judged + 1)
  while k lt settle + judged
    let index = mean(time lt (k + 1.5) * period) * points
    let high  = v(q)[$&index] gt 0.5 * rail
    if last ge 0
      let window = k - settle
      let highs[$&window] = vecmax(v(q)[$&before, $&index])
      let lows[$&window]  = vecmin(v(q)[$&before, $&index])
      * Rising and falling crossings since the last sample, counted from
      * means and so compared with a margin
      let w      = v(q)[$&before, $&index] gt 0.5 * rail
      let inner  = length(w) - 1
      let prior  = inner - 1
      let change = w[1, $&inner] - w[0, $&prior]
      let rises  = mean(change gt 0) * inner
      let falls  = mean(change lt 0) * inner
      if (high eq last) | (abs(rises - (high gt last)) gt 0.5) | (abs(falls - (high lt last)) gt 0.5)
        let bad = bad + 1
      end
    end
    let before = index
    let last   = high
    let k      = k + 1
  end

  * Swing over each output period
  let k = 1
  while k lt judged
    let previous = k - 1
    if (vecmax(highs[$&previous, $&k]) lt 0.9 * rail) | (vecmin(lows[$&previous, $&k]) gt 0.1 * rail)
      let bad = bad + 1
    end
    let k = k + 1
  end

  let rate_mhz = rate / 1e6
  if bad eq 0
    echo "fmin_tspc_nanddff_1 step $&attempt: $&rate_mhz MHz divides"
  else
    echo "fmin_tspc_nanddff_1 step $&attempt: $&rate_mhz MHz fails in $&bad samples"
  end

  * Next rate
  set failures = "$&bad"
  setplot const
  let divides = $failures eq 0
  if attempt eq 0
    if divides eq 0
      let figure = 0
    end
    let rate = bottom
  end
  if attempt eq 1
    if divides
      let figure = bottom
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
if figure gt 0
  let fmin_mhz = figure / 1e6
  echo "fmin_mhz = $&fmin_mhz"
else
  echo "fmin_tspc_nanddff_1: fails at the top of the window, no figure"
end
.endc

.end
