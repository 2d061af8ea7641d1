fmax_tspc_div2_1: highest input rate that tspc_div2_1 divides
* ----------------------------------------------------------------------------
* fmax_tspc_div2_1.sp
* Highest input rate that tspc_div2_1 divides
* ----------------------------------------------------------------------------

* Written by benches/rate.py from its cell table; edit that file and run
* 'python benches/rate.py write' rather than editing this deck.

* CLK of the cell comes through a kit sg13g2_inv_2 from an ideal pulse, and Q
* clocks a second copy of the cell, as in a divider chain. The cell has a
* supply of its own, VDD_F; the driver and the load share VDD.
*
* A run passes when the rising Q crossings of VDD/2 are exactly N CLK edges
* apart over the 24 judged cycles after 8 of settling, whole
* output periods, and Q falls below 10 % and rises above 90 % of VDD in
* every one of them. A step passes when the run from every start state does.
*
* The search tries 16 GHz first and then 250 MHz, and then bisects between them
* on a logarithmic scale in 8 steps, 1.6 % apart at the end. Each
* log line rate_step is one run; benches/rate.py reduce prints the highest
* passing rate, the lowest over the frames.

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

* Gear integration: the trapezoidal rule rang and stopped runs at ff, 125 C
.option method=gear

.param origin = 0
VDD VDD 0 {vdd}

* Frame dut: tspc_div2_1, divides by 2
.param period_dut = 1n
.param ramp_dut   = {min(period_dut / 10, 20p)}
VDD_DUT VDD_DUT 0 {vdd}
VIN_DUT IN_DUT 0 PWL(0 {vdd}
+ {1 * period_dut} {vdd} {1 * period_dut + ramp_dut} 0 {1 * period_dut + period_dut / 2} 0 {1 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {2 * period_dut} {vdd} {2 * period_dut + ramp_dut} 0 {2 * period_dut + period_dut / 2} 0 {2 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {3 * period_dut} {vdd} {3 * period_dut + ramp_dut} 0 {3 * period_dut + period_dut / 2} 0 {3 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {4 * period_dut} {vdd} {4 * period_dut + ramp_dut} 0 {4 * period_dut + period_dut / 2} 0 {4 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {5 * period_dut} {vdd} {5 * period_dut + ramp_dut} 0 {5 * period_dut + period_dut / 2} 0 {5 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {6 * period_dut} {vdd} {6 * period_dut + ramp_dut} 0 {6 * period_dut + period_dut / 2} 0 {6 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {7 * period_dut} {vdd} {7 * period_dut + ramp_dut} 0 {7 * period_dut + period_dut / 2} 0 {7 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {8 * period_dut} {vdd} {8 * period_dut + ramp_dut} 0 {8 * period_dut + period_dut / 2} 0 {8 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {9 * period_dut} {vdd} {9 * period_dut + ramp_dut} 0 {9 * period_dut + period_dut / 2} 0 {9 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {10 * period_dut} {vdd} {10 * period_dut + ramp_dut} 0 {10 * period_dut + period_dut / 2} 0 {10 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {11 * period_dut} {vdd} {11 * period_dut + ramp_dut} 0 {11 * period_dut + period_dut / 2} 0 {11 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {12 * period_dut} {vdd} {12 * period_dut + ramp_dut} 0 {12 * period_dut + period_dut / 2} 0 {12 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {13 * period_dut} {vdd} {13 * period_dut + ramp_dut} 0 {13 * period_dut + period_dut / 2} 0 {13 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {14 * period_dut} {vdd} {14 * period_dut + ramp_dut} 0 {14 * period_dut + period_dut / 2} 0 {14 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {15 * period_dut} {vdd} {15 * period_dut + ramp_dut} 0 {15 * period_dut + period_dut / 2} 0 {15 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {16 * period_dut} {vdd} {16 * period_dut + ramp_dut} 0 {16 * period_dut + period_dut / 2} 0 {16 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {17 * period_dut} {vdd} {17 * period_dut + ramp_dut} 0 {17 * period_dut + period_dut / 2} 0 {17 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {18 * period_dut} {vdd} {18 * period_dut + ramp_dut} 0 {18 * period_dut + period_dut / 2} 0 {18 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {19 * period_dut} {vdd} {19 * period_dut + ramp_dut} 0 {19 * period_dut + period_dut / 2} 0 {19 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {20 * period_dut} {vdd} {20 * period_dut + ramp_dut} 0 {20 * period_dut + period_dut / 2} 0 {20 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {21 * period_dut} {vdd} {21 * period_dut + ramp_dut} 0 {21 * period_dut + period_dut / 2} 0 {21 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {22 * period_dut} {vdd} {22 * period_dut + ramp_dut} 0 {22 * period_dut + period_dut / 2} 0 {22 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {23 * period_dut} {vdd} {23 * period_dut + ramp_dut} 0 {23 * period_dut + period_dut / 2} 0 {23 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {24 * period_dut} {vdd} {24 * period_dut + ramp_dut} 0 {24 * period_dut + period_dut / 2} 0 {24 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {25 * period_dut} {vdd} {25 * period_dut + ramp_dut} 0 {25 * period_dut + period_dut / 2} 0 {25 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {26 * period_dut} {vdd} {26 * period_dut + ramp_dut} 0 {26 * period_dut + period_dut / 2} 0 {26 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {27 * period_dut} {vdd} {27 * period_dut + ramp_dut} 0 {27 * period_dut + period_dut / 2} 0 {27 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {28 * period_dut} {vdd} {28 * period_dut + ramp_dut} 0 {28 * period_dut + period_dut / 2} 0 {28 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {29 * period_dut} {vdd} {29 * period_dut + ramp_dut} 0 {29 * period_dut + period_dut / 2} 0 {29 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {30 * period_dut} {vdd} {30 * period_dut + ramp_dut} 0 {30 * period_dut + period_dut / 2} 0 {30 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {31 * period_dut} {vdd} {31 * period_dut + ramp_dut} 0 {31 * period_dut + period_dut / 2} 0 {31 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {32 * period_dut} {vdd} {32 * period_dut + ramp_dut} 0 {32 * period_dut + period_dut / 2} 0 {32 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {33 * period_dut} {vdd} {33 * period_dut + ramp_dut} 0 {33 * period_dut + period_dut / 2} 0 {33 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {34 * period_dut} {vdd} {34 * period_dut + ramp_dut} 0 {34 * period_dut + period_dut / 2} 0 {34 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {35 * period_dut} {vdd} {35 * period_dut + ramp_dut} 0 {35 * period_dut + period_dut / 2} 0 {35 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {36 * period_dut} {vdd} {36 * period_dut + ramp_dut} 0 {36 * period_dut + period_dut / 2} 0 {36 * period_dut + period_dut / 2 + ramp_dut} {vdd}
+ {37 * period_dut} {vdd} {37 * period_dut + ramp_dut} 0 {37 * period_dut + period_dut / 2} 0 {37 * period_dut + period_dut / 2 + ramp_dut} {vdd})
XDRIVE_DUT CLK_DUT IN_DUT VDD 0 sg13g2_inv_2
XDUT_DUT CLK_DUT Q_DUT VDD_DUT 0 tspc_div2_1
XLOAD_DUT Q_DUT QLOAD_DUT VDD 0 tspc_div2_1
.ic v(xdut_DUT.s) = {origin == 0 ? 0 : vdd}

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------

.control
let settle     = 8
let judged     = 24
let extra      = 5
let steps      = 8
let origins    = 2
let far        = 1.6e+10
let near       = 2.5e+08
let resolution = 20

echo "rate_search fmax_tspc_div2_1"

* Frames start at the far end
let rate_dut    = far
let passing_dut = near
let failing_dut = far
let active_dut  = 1
let step = 0
while step lt steps + 2
  * Longest period sets the stop time, shortest the step cap
  let period_dut = 1 / rate_dut
  let longest  = period_dut
  let shortest = period_dut
  let stop     = (settle + judged + extra) * longest
  let cap      = shortest / resolution
  let verdict_dut = 1

  * Every start state
  let origin = 0
  while origin lt origins
    alterparam period_dut = $&period_dut
    alterparam origin = $&origin
    reset
    tran $&cap $&stop 0 $&cap

    * Frame dut: a run cut short is judged only if the watch ended it
    let points   = length(time)
    let last     = points - 1
    let before   = points - 2
    let complete = time[$&last] ge stop - cap
    let watched  = 0
    let ones     = 0
    let spacing  = 0
    let swing    = 0
    let passes   = 0
    if complete

    * Frame dut: CLK crossing of each edge from the window on
    let rail     = v(vdd_dut)[0]
    let half     = rail / 2
    let above    = v(q_dut) gt half
    let rise     = above[1, $&last] gt above[0, $&before]
    let fall     = above[0, $&before] gt above[1, $&last]
    let edges    = judged + 2 + 1
    let cross    = vector(edges)
    let j        = 0
    while j lt edges
      let opening = (settle + j + 1) * period_dut
      let head    = nint(mean(time lt opening) * points)
      let tail    = nint(mean(time lt opening + period_dut / 2) * points) - 1
      let rising  = v(clk_dut)[$&head, $&tail]
      let cross[$&j] = head + nint(mean(rising lt half) * length(rising))
      let j       = j + 1
    end

    * Frame dut: rising Q crossings 2 edges apart, full swing between them
    let previous = -1
    let j        = 0
    while j lt judged + 2
      let next    = j + 1
      let head    = cross[$&j] - 1
      let tail    = cross[$&next] - 2
      let count   = nint(mean(rise[$&head, $&tail]) * (tail - head + 1))
      if count gt 1
        let spacing = spacing + 1
      end
      if count gt 0
        if previous ge 0
          if j - previous eq 2
            let head   = cross[$&previous]
            let tail   = cross[$&j]
            let lowest = vecmin(v(q_dut)[$&head, $&tail])
            let peak   = vecmax(v(q_dut)[$&head, $&tail])
            if (lowest gt 0.1 * rail) | (peak lt 0.9 * rail)
              let swing = swing + 1
            end
          else
            let spacing = spacing + 1
          end
        end
        let ones     = ones + 1
        let previous = j
      end
      let j = j + 1
    end
    let passes   = (ones eq judged / 2 + 1) & (spacing eq 0) & (swing eq 0)
    end
    if active_dut
      echo "rate_step dut step $&step origin $&origin rate $&rate_dut ones $&ones spacing $&spacing swing $&swing passes $&passes complete $&complete watched $&watched"
    end
    set passes_dut = "$&passes"

    * Verdicts of the step
    setplot const
    let verdict_dut = verdict_dut & $passes_dut
    destroy all
    let origin = origin + 1
  end

  * Next rate of each frame still searching
  if active_dut
    if step eq 0
      if verdict_dut
        let active_dut = 0
      else
        let rate_dut = near
      end
    else
      if step eq 1
        if verdict_dut eq 0
          let active_dut = 0
        end
      else
        if verdict_dut
          let passing_dut = rate_dut
        else
          let failing_dut = rate_dut
        end
      end
      let rate_dut = sqrt(passing_dut * failing_dut)
    end
  end
  let step = step + 1

  * A frame whose search is over keeps pace with one still searching
  let pace = 0
  if active_dut
    let pace = rate_dut
  end
  if pace eq 0
    let step = steps + 2
  end
  if active_dut eq 0
    let rate_dut = pace
  end
end
.endc

.end
