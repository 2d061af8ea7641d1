cmp_tspc_div2_1: tspc_div2_1 against sg13g2_dfrbp_1 as a divide-by-2
* ----------------------------------------------------------------------------
* cmp_tspc_div2_1.sp
* tspc_div2_1 against the kit's divide-by-2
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
*
* After the search, one run at 1 GHz from the operating point gives the
* clock-to-Q delay, CLK at the cell's pin to Q, both at VDD/2, averaged over
* the judged cycles for rising and for falling Q, and the energy per CLK
* cycle drawn from VDD_F over the judged cycles. Its log line is rate_measure.

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

* Gear integration: the trapezoidal rule rang and stopped runs at ff, 125 C
.option method=gear

.param origin = 0
VDD VDD 0 {vdd}

* Frame cell: tspc_div2_1, divides by 2
.param period_cell = 1n
.param ramp_cell   = {min(period_cell / 10, 20p)}
VDD_CELL VDD_CELL 0 {vdd}
VIN_CELL IN_CELL 0 PWL(0 {vdd}
+ {1 * period_cell} {vdd} {1 * period_cell + ramp_cell} 0 {1 * period_cell + period_cell / 2} 0 {1 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {2 * period_cell} {vdd} {2 * period_cell + ramp_cell} 0 {2 * period_cell + period_cell / 2} 0 {2 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {3 * period_cell} {vdd} {3 * period_cell + ramp_cell} 0 {3 * period_cell + period_cell / 2} 0 {3 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {4 * period_cell} {vdd} {4 * period_cell + ramp_cell} 0 {4 * period_cell + period_cell / 2} 0 {4 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {5 * period_cell} {vdd} {5 * period_cell + ramp_cell} 0 {5 * period_cell + period_cell / 2} 0 {5 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {6 * period_cell} {vdd} {6 * period_cell + ramp_cell} 0 {6 * period_cell + period_cell / 2} 0 {6 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {7 * period_cell} {vdd} {7 * period_cell + ramp_cell} 0 {7 * period_cell + period_cell / 2} 0 {7 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {8 * period_cell} {vdd} {8 * period_cell + ramp_cell} 0 {8 * period_cell + period_cell / 2} 0 {8 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {9 * period_cell} {vdd} {9 * period_cell + ramp_cell} 0 {9 * period_cell + period_cell / 2} 0 {9 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {10 * period_cell} {vdd} {10 * period_cell + ramp_cell} 0 {10 * period_cell + period_cell / 2} 0 {10 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {11 * period_cell} {vdd} {11 * period_cell + ramp_cell} 0 {11 * period_cell + period_cell / 2} 0 {11 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {12 * period_cell} {vdd} {12 * period_cell + ramp_cell} 0 {12 * period_cell + period_cell / 2} 0 {12 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {13 * period_cell} {vdd} {13 * period_cell + ramp_cell} 0 {13 * period_cell + period_cell / 2} 0 {13 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {14 * period_cell} {vdd} {14 * period_cell + ramp_cell} 0 {14 * period_cell + period_cell / 2} 0 {14 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {15 * period_cell} {vdd} {15 * period_cell + ramp_cell} 0 {15 * period_cell + period_cell / 2} 0 {15 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {16 * period_cell} {vdd} {16 * period_cell + ramp_cell} 0 {16 * period_cell + period_cell / 2} 0 {16 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {17 * period_cell} {vdd} {17 * period_cell + ramp_cell} 0 {17 * period_cell + period_cell / 2} 0 {17 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {18 * period_cell} {vdd} {18 * period_cell + ramp_cell} 0 {18 * period_cell + period_cell / 2} 0 {18 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {19 * period_cell} {vdd} {19 * period_cell + ramp_cell} 0 {19 * period_cell + period_cell / 2} 0 {19 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {20 * period_cell} {vdd} {20 * period_cell + ramp_cell} 0 {20 * period_cell + period_cell / 2} 0 {20 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {21 * period_cell} {vdd} {21 * period_cell + ramp_cell} 0 {21 * period_cell + period_cell / 2} 0 {21 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {22 * period_cell} {vdd} {22 * period_cell + ramp_cell} 0 {22 * period_cell + period_cell / 2} 0 {22 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {23 * period_cell} {vdd} {23 * period_cell + ramp_cell} 0 {23 * period_cell + period_cell / 2} 0 {23 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {24 * period_cell} {vdd} {24 * period_cell + ramp_cell} 0 {24 * period_cell + period_cell / 2} 0 {24 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {25 * period_cell} {vdd} {25 * period_cell + ramp_cell} 0 {25 * period_cell + period_cell / 2} 0 {25 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {26 * period_cell} {vdd} {26 * period_cell + ramp_cell} 0 {26 * period_cell + period_cell / 2} 0 {26 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {27 * period_cell} {vdd} {27 * period_cell + ramp_cell} 0 {27 * period_cell + period_cell / 2} 0 {27 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {28 * period_cell} {vdd} {28 * period_cell + ramp_cell} 0 {28 * period_cell + period_cell / 2} 0 {28 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {29 * period_cell} {vdd} {29 * period_cell + ramp_cell} 0 {29 * period_cell + period_cell / 2} 0 {29 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {30 * period_cell} {vdd} {30 * period_cell + ramp_cell} 0 {30 * period_cell + period_cell / 2} 0 {30 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {31 * period_cell} {vdd} {31 * period_cell + ramp_cell} 0 {31 * period_cell + period_cell / 2} 0 {31 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {32 * period_cell} {vdd} {32 * period_cell + ramp_cell} 0 {32 * period_cell + period_cell / 2} 0 {32 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {33 * period_cell} {vdd} {33 * period_cell + ramp_cell} 0 {33 * period_cell + period_cell / 2} 0 {33 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {34 * period_cell} {vdd} {34 * period_cell + ramp_cell} 0 {34 * period_cell + period_cell / 2} 0 {34 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {35 * period_cell} {vdd} {35 * period_cell + ramp_cell} 0 {35 * period_cell + period_cell / 2} 0 {35 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {36 * period_cell} {vdd} {36 * period_cell + ramp_cell} 0 {36 * period_cell + period_cell / 2} 0 {36 * period_cell + period_cell / 2 + ramp_cell} {vdd}
+ {37 * period_cell} {vdd} {37 * period_cell + ramp_cell} 0 {37 * period_cell + period_cell / 2} 0 {37 * period_cell + period_cell / 2 + ramp_cell} {vdd})
XDRIVE_CELL CLK_CELL IN_CELL VDD 0 sg13g2_inv_2
XDUT_CELL CLK_CELL Q_CELL VDD_CELL 0 tspc_div2_1
XLOAD_CELL Q_CELL QLOAD_CELL VDD 0 tspc_div2_1
.ic v(xdut_CELL.s) = {origin == 0 ? 0 : vdd}

* Frame kit: sg13g2_dfrbp_1, divides by 2
.param period_kit = 1n
.param ramp_kit   = {min(period_kit / 10, 20p)}
VDD_KIT VDD_KIT 0 {vdd}
VIN_KIT IN_KIT 0 PWL(0 {vdd}
+ {1 * period_kit} {vdd} {1 * period_kit + ramp_kit} 0 {1 * period_kit + period_kit / 2} 0 {1 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {2 * period_kit} {vdd} {2 * period_kit + ramp_kit} 0 {2 * period_kit + period_kit / 2} 0 {2 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {3 * period_kit} {vdd} {3 * period_kit + ramp_kit} 0 {3 * period_kit + period_kit / 2} 0 {3 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {4 * period_kit} {vdd} {4 * period_kit + ramp_kit} 0 {4 * period_kit + period_kit / 2} 0 {4 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {5 * period_kit} {vdd} {5 * period_kit + ramp_kit} 0 {5 * period_kit + period_kit / 2} 0 {5 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {6 * period_kit} {vdd} {6 * period_kit + ramp_kit} 0 {6 * period_kit + period_kit / 2} 0 {6 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {7 * period_kit} {vdd} {7 * period_kit + ramp_kit} 0 {7 * period_kit + period_kit / 2} 0 {7 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {8 * period_kit} {vdd} {8 * period_kit + ramp_kit} 0 {8 * period_kit + period_kit / 2} 0 {8 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {9 * period_kit} {vdd} {9 * period_kit + ramp_kit} 0 {9 * period_kit + period_kit / 2} 0 {9 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {10 * period_kit} {vdd} {10 * period_kit + ramp_kit} 0 {10 * period_kit + period_kit / 2} 0 {10 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {11 * period_kit} {vdd} {11 * period_kit + ramp_kit} 0 {11 * period_kit + period_kit / 2} 0 {11 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {12 * period_kit} {vdd} {12 * period_kit + ramp_kit} 0 {12 * period_kit + period_kit / 2} 0 {12 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {13 * period_kit} {vdd} {13 * period_kit + ramp_kit} 0 {13 * period_kit + period_kit / 2} 0 {13 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {14 * period_kit} {vdd} {14 * period_kit + ramp_kit} 0 {14 * period_kit + period_kit / 2} 0 {14 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {15 * period_kit} {vdd} {15 * period_kit + ramp_kit} 0 {15 * period_kit + period_kit / 2} 0 {15 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {16 * period_kit} {vdd} {16 * period_kit + ramp_kit} 0 {16 * period_kit + period_kit / 2} 0 {16 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {17 * period_kit} {vdd} {17 * period_kit + ramp_kit} 0 {17 * period_kit + period_kit / 2} 0 {17 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {18 * period_kit} {vdd} {18 * period_kit + ramp_kit} 0 {18 * period_kit + period_kit / 2} 0 {18 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {19 * period_kit} {vdd} {19 * period_kit + ramp_kit} 0 {19 * period_kit + period_kit / 2} 0 {19 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {20 * period_kit} {vdd} {20 * period_kit + ramp_kit} 0 {20 * period_kit + period_kit / 2} 0 {20 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {21 * period_kit} {vdd} {21 * period_kit + ramp_kit} 0 {21 * period_kit + period_kit / 2} 0 {21 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {22 * period_kit} {vdd} {22 * period_kit + ramp_kit} 0 {22 * period_kit + period_kit / 2} 0 {22 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {23 * period_kit} {vdd} {23 * period_kit + ramp_kit} 0 {23 * period_kit + period_kit / 2} 0 {23 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {24 * period_kit} {vdd} {24 * period_kit + ramp_kit} 0 {24 * period_kit + period_kit / 2} 0 {24 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {25 * period_kit} {vdd} {25 * period_kit + ramp_kit} 0 {25 * period_kit + period_kit / 2} 0 {25 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {26 * period_kit} {vdd} {26 * period_kit + ramp_kit} 0 {26 * period_kit + period_kit / 2} 0 {26 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {27 * period_kit} {vdd} {27 * period_kit + ramp_kit} 0 {27 * period_kit + period_kit / 2} 0 {27 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {28 * period_kit} {vdd} {28 * period_kit + ramp_kit} 0 {28 * period_kit + period_kit / 2} 0 {28 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {29 * period_kit} {vdd} {29 * period_kit + ramp_kit} 0 {29 * period_kit + period_kit / 2} 0 {29 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {30 * period_kit} {vdd} {30 * period_kit + ramp_kit} 0 {30 * period_kit + period_kit / 2} 0 {30 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {31 * period_kit} {vdd} {31 * period_kit + ramp_kit} 0 {31 * period_kit + period_kit / 2} 0 {31 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {32 * period_kit} {vdd} {32 * period_kit + ramp_kit} 0 {32 * period_kit + period_kit / 2} 0 {32 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {33 * period_kit} {vdd} {33 * period_kit + ramp_kit} 0 {33 * period_kit + period_kit / 2} 0 {33 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {34 * period_kit} {vdd} {34 * period_kit + ramp_kit} 0 {34 * period_kit + period_kit / 2} 0 {34 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {35 * period_kit} {vdd} {35 * period_kit + ramp_kit} 0 {35 * period_kit + period_kit / 2} 0 {35 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {36 * period_kit} {vdd} {36 * period_kit + ramp_kit} 0 {36 * period_kit + period_kit / 2} 0 {36 * period_kit + period_kit / 2 + ramp_kit} {vdd}
+ {37 * period_kit} {vdd} {37 * period_kit + ramp_kit} 0 {37 * period_kit + period_kit / 2} 0 {37 * period_kit + period_kit / 2 + ramp_kit} {vdd})
XDRIVE_KIT CLK_KIT IN_KIT VDD 0 sg13g2_inv_2
XDUT_KIT Q_KIT QN_KIT CLK_KIT QN_KIT VDD_KIT VDD_KIT 0 sg13g2_dfrbp_1
XLOAD_KIT QLOAD_KIT QNLOAD_KIT Q_KIT QNLOAD_KIT VDD VDD 0 sg13g2_dfrbp_1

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

echo "rate_search cmp_tspc_div2_1"

* Frames start at the far end
let rate_cell    = far
let passing_cell = near
let failing_cell = far
let active_cell  = 1
let rate_kit    = far
let passing_kit = near
let failing_kit = far
let active_kit  = 1
let step = 0
while step lt steps + 2
  * Longest period sets the stop time, shortest the step cap
  let period_cell = 1 / rate_cell
  let period_kit = 1 / rate_kit
  let longest  = period_cell
  let shortest = period_cell
  if period_kit gt longest
    let longest = period_kit
  end
  if period_kit lt shortest
    let shortest = period_kit
  end
  let stop     = (settle + judged + extra) * longest
  let cap      = shortest / resolution
  let verdict_cell = 1
  let verdict_kit = 1

  * Every start state
  let origin = 0
  while origin lt origins
    alterparam period_cell = $&period_cell
    alterparam period_kit = $&period_kit
    alterparam origin = $&origin
    reset
    tran $&cap $&stop 0 $&cap

    * Frame cell: a run cut short is judged only if the watch ended it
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

    * Frame cell: CLK crossing of each edge from the window on
    let rail     = v(vdd_cell)[0]
    let half     = rail / 2
    let above    = v(q_cell) gt half
    let rise     = above[1, $&last] gt above[0, $&before]
    let fall     = above[0, $&before] gt above[1, $&last]
    let edges    = judged + 2 + 1
    let cross    = vector(edges)
    let j        = 0
    while j lt edges
      let opening = (settle + j + 1) * period_cell
      let head    = nint(mean(time lt opening) * points)
      let tail    = nint(mean(time lt opening + period_cell / 2) * points) - 1
      let rising  = v(clk_cell)[$&head, $&tail]
      let cross[$&j] = head + nint(mean(rising lt half) * length(rising))
      let j       = j + 1
    end

    * Frame cell: rising Q crossings 2 edges apart, full swing between them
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
            let lowest = vecmin(v(q_cell)[$&head, $&tail])
            let peak   = vecmax(v(q_cell)[$&head, $&tail])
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
    if active_cell
      echo "rate_step cell step $&step origin $&origin rate $&rate_cell ones $&ones spacing $&spacing swing $&swing passes $&passes complete $&complete watched $&watched"
    end
    set passes_cell = "$&passes"

    * Frame kit: a run cut short is judged only if the watch ended it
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

    * Frame kit: CLK crossing of each edge from the window on
    let rail     = v(vdd_kit)[0]
    let half     = rail / 2
    let above    = v(q_kit) gt half
    let rise     = above[1, $&last] gt above[0, $&before]
    let fall     = above[0, $&before] gt above[1, $&last]
    let edges    = judged + 2 + 1
    let cross    = vector(edges)
    let j        = 0
    while j lt edges
      let opening = (settle + j + 1) * period_kit
      let head    = nint(mean(time lt opening) * points)
      let tail    = nint(mean(time lt opening + period_kit / 2) * points) - 1
      let rising  = v(clk_kit)[$&head, $&tail]
      let cross[$&j] = head + nint(mean(rising lt half) * length(rising))
      let j       = j + 1
    end

    * Frame kit: rising Q crossings 2 edges apart, full swing between them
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
            let lowest = vecmin(v(q_kit)[$&head, $&tail])
            let peak   = vecmax(v(q_kit)[$&head, $&tail])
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
    if active_kit
      echo "rate_step kit step $&step origin $&origin rate $&rate_kit ones $&ones spacing $&spacing swing $&swing passes $&passes complete $&complete watched $&watched"
    end
    set passes_kit = "$&passes"

    * Verdicts of the step
    setplot const
    let verdict_cell = verdict_cell & $passes_cell
    let verdict_kit = verdict_kit & $passes_kit
    destroy all
    let origin = origin + 1
  end

  * Next rate of each frame still searching
  if active_cell
    if step eq 0
      if verdict_cell
        let active_cell = 0
      else
        let rate_cell = near
      end
    else
      if step eq 1
        if verdict_cell eq 0
          let active_cell = 0
        end
      else
        if verdict_cell
          let passing_cell = rate_cell
        else
          let failing_cell = rate_cell
        end
      end
      let rate_cell = sqrt(passing_cell * failing_cell)
    end
  end
  if active_kit
    if step eq 0
      if verdict_kit
        let active_kit = 0
      else
        let rate_kit = near
      end
    else
      if step eq 1
        if verdict_kit eq 0
          let active_kit = 0
        end
      else
        if verdict_kit
          let passing_kit = rate_kit
        else
          let failing_kit = rate_kit
        end
      end
      let rate_kit = sqrt(passing_kit * failing_kit)
    end
  end
  let step = step + 1

  * A frame whose search is over keeps pace with one still searching
  let pace = 0
  if active_kit
    let pace = rate_kit
  end
  if active_cell
    let pace = rate_cell
  end
  if pace eq 0
    let step = steps + 2
  end
  if active_cell eq 0
    let rate_cell = pace
  end
  if active_kit eq 0
    let rate_kit = pace
  end
end

* Comparison rate, from the operating point
let compare = 1e+09
let period_cell = 1 / compare
let period_kit = 1 / compare
alterparam period_cell = $&period_cell
alterparam period_kit = $&period_kit
let cap = period_cell / 200
let stop = (settle + judged + extra) * period_cell
alterparam origin = 0
reset
tran $&cap $&stop 0 $&cap

* Frame cell: a run cut short is judged only if the watch ended it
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

* Frame cell: CLK crossing of each edge from the window on
let rail     = v(vdd_cell)[0]
let half     = rail / 2
let above    = v(q_cell) gt half
let rise     = above[1, $&last] gt above[0, $&before]
let fall     = above[0, $&before] gt above[1, $&last]
let edges    = judged + 2 + 1
let cross    = vector(edges)
let j        = 0
while j lt edges
  let opening = (settle + j + 1) * period_cell
  let head    = nint(mean(time lt opening) * points)
  let tail    = nint(mean(time lt opening + period_cell / 2) * points) - 1
  let rising  = v(clk_cell)[$&head, $&tail]
  let cross[$&j] = head + nint(mean(rising lt half) * length(rising))
  let j       = j + 1
end

* Frame cell: rising Q crossings 2 edges apart, full swing between them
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
        let lowest = vecmin(v(q_cell)[$&head, $&tail])
        let peak   = vecmax(v(q_cell)[$&head, $&tail])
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

* Frame cell: clock-to-Q of cycles with one Q edge, energy over the window
let clock     = v(clk_cell)
let output    = v(q_cell)
let rise_sum  = 0
let rises     = 0
let fall_sum  = 0
let falls     = 0
let j         = 0
while j lt judged
  let next    = j + 1
  let head    = cross[$&j] - 1
  let tail    = cross[$&next] - 2
  let width   = tail - head + 1
  let up      = nint(mean(rise[$&head, $&tail]) * width)
  let down    = nint(mean(fall[$&head, $&tail]) * width)
  if up + down eq 1
    let head    = cross[$&j]
    let tail    = cross[$&next] - 1
    let later   = nint(mean(above[$&head, $&tail] eq up) * width)
    let after   = cross[$&next] - later
    let ahead   = after - 1
    let edge    = cross[$&j]
    let prior   = edge - 1
    let t_q     = time[$&ahead] + (half - output[$&ahead]) * (time[$&after] - time[$&ahead]) / (output[$&after] - output[$&ahead])
    let t_clk   = time[$&prior] + (half - clock[$&prior]) * (time[$&edge] - time[$&prior]) / (clock[$&edge] - clock[$&prior])
    if up
      let rise_sum = rise_sum + t_q - t_clk
      let rises    = rises + 1
    else
      let fall_sum = fall_sum + t_q - t_clk
      let falls    = falls + 1
    end
  end
  let j = j + 1
end
let rise_ps   = 1e12 * rise_sum / (rises + (rises eq 0))
let fall_ps   = 1e12 * fall_sum / (falls + (falls eq 0))
let charge    = integ(-i(vdd_cell))
let head      = cross[0]
let tail      = cross[$&judged]
let energy_fj = 1e15 * rail * (charge[$&tail] - charge[$&head]) / judged
end
echo "rate_measure cell rate $&compare ones $&ones spacing $&spacing swing $&swing passes $&passes complete $&complete rise_ps $&rise_ps rises $&rises fall_ps $&fall_ps falls $&falls energy_fj $&energy_fj"

* Frame kit: a run cut short is judged only if the watch ended it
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

* Frame kit: CLK crossing of each edge from the window on
let rail     = v(vdd_kit)[0]
let half     = rail / 2
let above    = v(q_kit) gt half
let rise     = above[1, $&last] gt above[0, $&before]
let fall     = above[0, $&before] gt above[1, $&last]
let edges    = judged + 2 + 1
let cross    = vector(edges)
let j        = 0
while j lt edges
  let opening = (settle + j + 1) * period_kit
  let head    = nint(mean(time lt opening) * points)
  let tail    = nint(mean(time lt opening + period_kit / 2) * points) - 1
  let rising  = v(clk_kit)[$&head, $&tail]
  let cross[$&j] = head + nint(mean(rising lt half) * length(rising))
  let j       = j + 1
end

* Frame kit: rising Q crossings 2 edges apart, full swing between them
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
        let lowest = vecmin(v(q_kit)[$&head, $&tail])
        let peak   = vecmax(v(q_kit)[$&head, $&tail])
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

* Frame kit: clock-to-Q of cycles with one Q edge, energy over the window
let clock     = v(clk_kit)
let output    = v(q_kit)
let rise_sum  = 0
let rises     = 0
let fall_sum  = 0
let falls     = 0
let j         = 0
while j lt judged
  let next    = j + 1
  let head    = cross[$&j] - 1
  let tail    = cross[$&next] - 2
  let width   = tail - head + 1
  let up      = nint(mean(rise[$&head, $&tail]) * width)
  let down    = nint(mean(fall[$&head, $&tail]) * width)
  if up + down eq 1
    let head    = cross[$&j]
    let tail    = cross[$&next] - 1
    let later   = nint(mean(above[$&head, $&tail] eq up) * width)
    let after   = cross[$&next] - later
    let ahead   = after - 1
    let edge    = cross[$&j]
    let prior   = edge - 1
    let t_q     = time[$&ahead] + (half - output[$&ahead]) * (time[$&after] - time[$&ahead]) / (output[$&after] - output[$&ahead])
    let t_clk   = time[$&prior] + (half - clock[$&prior]) * (time[$&edge] - time[$&prior]) / (clock[$&edge] - clock[$&prior])
    if up
      let rise_sum = rise_sum + t_q - t_clk
      let rises    = rises + 1
    else
      let fall_sum = fall_sum + t_q - t_clk
      let falls    = falls + 1
    end
  end
  let j = j + 1
end
let rise_ps   = 1e12 * rise_sum / (rises + (rises eq 0))
let fall_ps   = 1e12 * fall_sum / (falls + (falls eq 0))
let charge    = integ(-i(vdd_kit))
let head      = cross[0]
let tail      = cross[$&judged]
let energy_fj = 1e15 * rail * (charge[$&tail] - charge[$&head]) / judged
end
echo "rate_measure kit rate $&compare ones $&ones spacing $&spacing swing $&swing passes $&passes complete $&complete rise_ps $&rise_ps rises $&rises fall_ps $&fall_ps falls $&falls energy_fj $&energy_fj"
.endc

.end
