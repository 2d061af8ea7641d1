fmin_keeper_tspc_nanddff_1: lowest CLK rate of tspc_nanddff_1 with a keeper on Y
* ----------------------------------------------------------------------------
* fmin_keeper_tspc_nanddff_1.sp
* Schematic fmin of a tspc_nanddff_1 variant with a keeper on Y
* ----------------------------------------------------------------------------

* A sizing experiment, run by benches/sizing/run.py, on a variant that is
* not a library cell. While CLK is high, Y floats in both of its states. It
* droops from high when X floats up, and it rises from low when p3 leaks
* more than n2, and no width ratio of p3 to n2 holds both. The variant
* holds the high state with a pMOS from VDD to Y gated by QB, which is low
* exactly when Y was left high, and narrows p3 to 0.30 um so that n2
* outleaks it in the low state. Everything else is tspc_nanddff_1's CDL.
*
* The loop, the judgement and the search are those of
* fmin_tspc_nanddff_1.sp.

.subckt nanddff_keeper CLK A B Q VDD VSS
XpA sa A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XpB sa B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XpC X CLK sa VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XnA X A sn VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XnB sn B VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
Xp3 Y CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XpK Y QB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
Xn2 Y X sc VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xn3 sc CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xp4 QB Y VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn5 QB Y sd VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xn4 sd CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xp6 QN QB VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn6 QN QB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xp7 Q QN VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn7 Q QN VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ends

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

XDUT  CLK Q VDD Q VDD 0 nanddff_keeper
XNEXT Q VDD VDD NEXT VDD 0 nanddff_keeper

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
    echo "fmin_keeper_tspc_nanddff_1 step $&attempt: $&rate_mhz MHz divides"
  else
    echo "fmin_keeper_tspc_nanddff_1 step $&attempt: $&rate_mhz MHz fails in $&bad samples"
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
  echo "fmin_keeper_tspc_nanddff_1: fails at the top of the window, no figure"
end
.endc

.end
