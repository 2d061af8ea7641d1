fmin_presc23_1: lowest input rate that presc23_1 divides
* ----------------------------------------------------------------------------
* fmin_presc23_1.sp
* Lowest input rate that presc23_1 divides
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
* The search tries 0.1 MHz first and then 100 MHz, and then bisects between them
* on a logarithmic scale in 8 steps, 2.7 % apart at the end. Each
* log line rate_step is one run; benches/rate.py reduce prints the lowest
* passing rate, the highest over the frames, searched one after the other.
* The time step is capped at 1/20 of the period, so a run costs about as
* much at 0.1 MHz as at 100 MHz: the solver refines the edges by itself.
*
* A stage-2 or stage-3 node that stays between 30 and 70 % of VDD for
* about 0.5 ns is lost: the watch stops the run there and it fails. Without
* it, runs at 125 C that were losing their state ended in 'timestep too
* small' at the CLK pin, with Y near half the supply.

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

* Gear integration: the trapezoidal rule rang and stopped runs at ff, 125 C
.option method=gear

.param origin = 0
VDD VDD 0 {vdd}

* Frame mc0: presc23_1, modulus pin at 0, divides by 2
.param period_mc0 = 1n
.param ramp_mc0   = {min(period_mc0 / 10, 20p)}
VDD_MC0 VDD_MC0 0 {vdd}
VIN_MC0 IN_MC0 0 PWL(0 {vdd}
+ {1 * period_mc0} {vdd} {1 * period_mc0 + ramp_mc0} 0 {1 * period_mc0 + period_mc0 / 2} 0 {1 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {2 * period_mc0} {vdd} {2 * period_mc0 + ramp_mc0} 0 {2 * period_mc0 + period_mc0 / 2} 0 {2 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {3 * period_mc0} {vdd} {3 * period_mc0 + ramp_mc0} 0 {3 * period_mc0 + period_mc0 / 2} 0 {3 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {4 * period_mc0} {vdd} {4 * period_mc0 + ramp_mc0} 0 {4 * period_mc0 + period_mc0 / 2} 0 {4 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {5 * period_mc0} {vdd} {5 * period_mc0 + ramp_mc0} 0 {5 * period_mc0 + period_mc0 / 2} 0 {5 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {6 * period_mc0} {vdd} {6 * period_mc0 + ramp_mc0} 0 {6 * period_mc0 + period_mc0 / 2} 0 {6 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {7 * period_mc0} {vdd} {7 * period_mc0 + ramp_mc0} 0 {7 * period_mc0 + period_mc0 / 2} 0 {7 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {8 * period_mc0} {vdd} {8 * period_mc0 + ramp_mc0} 0 {8 * period_mc0 + period_mc0 / 2} 0 {8 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {9 * period_mc0} {vdd} {9 * period_mc0 + ramp_mc0} 0 {9 * period_mc0 + period_mc0 / 2} 0 {9 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {10 * period_mc0} {vdd} {10 * period_mc0 + ramp_mc0} 0 {10 * period_mc0 + period_mc0 / 2} 0 {10 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {11 * period_mc0} {vdd} {11 * period_mc0 + ramp_mc0} 0 {11 * period_mc0 + period_mc0 / 2} 0 {11 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {12 * period_mc0} {vdd} {12 * period_mc0 + ramp_mc0} 0 {12 * period_mc0 + period_mc0 / 2} 0 {12 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {13 * period_mc0} {vdd} {13 * period_mc0 + ramp_mc0} 0 {13 * period_mc0 + period_mc0 / 2} 0 {13 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {14 * period_mc0} {vdd} {14 * period_mc0 + ramp_mc0} 0 {14 * period_mc0 + period_mc0 / 2} 0 {14 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {15 * period_mc0} {vdd} {15 * period_mc0 + ramp_mc0} 0 {15 * period_mc0 + period_mc0 / 2} 0 {15 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {16 * period_mc0} {vdd} {16 * period_mc0 + ramp_mc0} 0 {16 * period_mc0 + period_mc0 / 2} 0 {16 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {17 * period_mc0} {vdd} {17 * period_mc0 + ramp_mc0} 0 {17 * period_mc0 + period_mc0 / 2} 0 {17 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {18 * period_mc0} {vdd} {18 * period_mc0 + ramp_mc0} 0 {18 * period_mc0 + period_mc0 / 2} 0 {18 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {19 * period_mc0} {vdd} {19 * period_mc0 + ramp_mc0} 0 {19 * period_mc0 + period_mc0 / 2} 0 {19 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {20 * period_mc0} {vdd} {20 * period_mc0 + ramp_mc0} 0 {20 * period_mc0 + period_mc0 / 2} 0 {20 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {21 * period_mc0} {vdd} {21 * period_mc0 + ramp_mc0} 0 {21 * period_mc0 + period_mc0 / 2} 0 {21 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {22 * period_mc0} {vdd} {22 * period_mc0 + ramp_mc0} 0 {22 * period_mc0 + period_mc0 / 2} 0 {22 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {23 * period_mc0} {vdd} {23 * period_mc0 + ramp_mc0} 0 {23 * period_mc0 + period_mc0 / 2} 0 {23 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {24 * period_mc0} {vdd} {24 * period_mc0 + ramp_mc0} 0 {24 * period_mc0 + period_mc0 / 2} 0 {24 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {25 * period_mc0} {vdd} {25 * period_mc0 + ramp_mc0} 0 {25 * period_mc0 + period_mc0 / 2} 0 {25 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {26 * period_mc0} {vdd} {26 * period_mc0 + ramp_mc0} 0 {26 * period_mc0 + period_mc0 / 2} 0 {26 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {27 * period_mc0} {vdd} {27 * period_mc0 + ramp_mc0} 0 {27 * period_mc0 + period_mc0 / 2} 0 {27 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {28 * period_mc0} {vdd} {28 * period_mc0 + ramp_mc0} 0 {28 * period_mc0 + period_mc0 / 2} 0 {28 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {29 * period_mc0} {vdd} {29 * period_mc0 + ramp_mc0} 0 {29 * period_mc0 + period_mc0 / 2} 0 {29 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {30 * period_mc0} {vdd} {30 * period_mc0 + ramp_mc0} 0 {30 * period_mc0 + period_mc0 / 2} 0 {30 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {31 * period_mc0} {vdd} {31 * period_mc0 + ramp_mc0} 0 {31 * period_mc0 + period_mc0 / 2} 0 {31 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {32 * period_mc0} {vdd} {32 * period_mc0 + ramp_mc0} 0 {32 * period_mc0 + period_mc0 / 2} 0 {32 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {33 * period_mc0} {vdd} {33 * period_mc0 + ramp_mc0} 0 {33 * period_mc0 + period_mc0 / 2} 0 {33 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {34 * period_mc0} {vdd} {34 * period_mc0 + ramp_mc0} 0 {34 * period_mc0 + period_mc0 / 2} 0 {34 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {35 * period_mc0} {vdd} {35 * period_mc0 + ramp_mc0} 0 {35 * period_mc0 + period_mc0 / 2} 0 {35 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {36 * period_mc0} {vdd} {36 * period_mc0 + ramp_mc0} 0 {36 * period_mc0 + period_mc0 / 2} 0 {36 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd}
+ {37 * period_mc0} {vdd} {37 * period_mc0 + ramp_mc0} 0 {37 * period_mc0 + period_mc0 / 2} 0 {37 * period_mc0 + period_mc0 / 2 + ramp_mc0} {vdd})
XDRIVE_MC0 CLK_MC0 IN_MC0 VDD 0 sg13g2_inv_2
XDUT_MC0 CLK_MC0 0 Q_MC0 VDD_MC0 0 presc23_1
XLOAD_MC0 Q_MC0 0 QLOAD_MC0 VDD 0 presc23_1
.ic v(xdut_MC0.qb) = {origin == 0 ? 0 : origin == 1 ? vdd : vdd}
.ic v(xdut_MC0.s1) = {origin == 0 ? 0 : origin == 1 ? 0 : vdd}
BWATCH_MC0 LOST_MC0 0 V = (v(xdut_MC0.y1) > 0.3 * {vdd}) * (v(xdut_MC0.y1) < 0.7 * {vdd}) + (v(xdut_MC0.s1) > 0.3 * {vdd}) * (v(xdut_MC0.s1) < 0.7 * {vdd}) + (v(xdut_MC0.y2) > 0.3 * {vdd}) * (v(xdut_MC0.y2) < 0.7 * {vdd}) + (v(xdut_MC0.qb) > 0.3 * {vdd}) * (v(xdut_MC0.qb) < 0.7 * {vdd})
RWATCH_MC0 LOST_MC0 WATCH_MC0 1k
CWATCH_MC0 WATCH_MC0 0 5e-13

* Frame mc1: presc23_1, modulus pin at 1, divides by 3
.param period_mc1 = 1n
.param ramp_mc1   = {min(period_mc1 / 10, 20p)}
VDD_MC1 VDD_MC1 0 {vdd}
VIN_MC1 IN_MC1 0 PWL(0 {vdd}
+ {1 * period_mc1} {vdd} {1 * period_mc1 + ramp_mc1} 0 {1 * period_mc1 + period_mc1 / 2} 0 {1 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {2 * period_mc1} {vdd} {2 * period_mc1 + ramp_mc1} 0 {2 * period_mc1 + period_mc1 / 2} 0 {2 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {3 * period_mc1} {vdd} {3 * period_mc1 + ramp_mc1} 0 {3 * period_mc1 + period_mc1 / 2} 0 {3 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {4 * period_mc1} {vdd} {4 * period_mc1 + ramp_mc1} 0 {4 * period_mc1 + period_mc1 / 2} 0 {4 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {5 * period_mc1} {vdd} {5 * period_mc1 + ramp_mc1} 0 {5 * period_mc1 + period_mc1 / 2} 0 {5 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {6 * period_mc1} {vdd} {6 * period_mc1 + ramp_mc1} 0 {6 * period_mc1 + period_mc1 / 2} 0 {6 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {7 * period_mc1} {vdd} {7 * period_mc1 + ramp_mc1} 0 {7 * period_mc1 + period_mc1 / 2} 0 {7 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {8 * period_mc1} {vdd} {8 * period_mc1 + ramp_mc1} 0 {8 * period_mc1 + period_mc1 / 2} 0 {8 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {9 * period_mc1} {vdd} {9 * period_mc1 + ramp_mc1} 0 {9 * period_mc1 + period_mc1 / 2} 0 {9 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {10 * period_mc1} {vdd} {10 * period_mc1 + ramp_mc1} 0 {10 * period_mc1 + period_mc1 / 2} 0 {10 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {11 * period_mc1} {vdd} {11 * period_mc1 + ramp_mc1} 0 {11 * period_mc1 + period_mc1 / 2} 0 {11 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {12 * period_mc1} {vdd} {12 * period_mc1 + ramp_mc1} 0 {12 * period_mc1 + period_mc1 / 2} 0 {12 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {13 * period_mc1} {vdd} {13 * period_mc1 + ramp_mc1} 0 {13 * period_mc1 + period_mc1 / 2} 0 {13 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {14 * period_mc1} {vdd} {14 * period_mc1 + ramp_mc1} 0 {14 * period_mc1 + period_mc1 / 2} 0 {14 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {15 * period_mc1} {vdd} {15 * period_mc1 + ramp_mc1} 0 {15 * period_mc1 + period_mc1 / 2} 0 {15 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {16 * period_mc1} {vdd} {16 * period_mc1 + ramp_mc1} 0 {16 * period_mc1 + period_mc1 / 2} 0 {16 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {17 * period_mc1} {vdd} {17 * period_mc1 + ramp_mc1} 0 {17 * period_mc1 + period_mc1 / 2} 0 {17 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {18 * period_mc1} {vdd} {18 * period_mc1 + ramp_mc1} 0 {18 * period_mc1 + period_mc1 / 2} 0 {18 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {19 * period_mc1} {vdd} {19 * period_mc1 + ramp_mc1} 0 {19 * period_mc1 + period_mc1 / 2} 0 {19 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {20 * period_mc1} {vdd} {20 * period_mc1 + ramp_mc1} 0 {20 * period_mc1 + period_mc1 / 2} 0 {20 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {21 * period_mc1} {vdd} {21 * period_mc1 + ramp_mc1} 0 {21 * period_mc1 + period_mc1 / 2} 0 {21 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {22 * period_mc1} {vdd} {22 * period_mc1 + ramp_mc1} 0 {22 * period_mc1 + period_mc1 / 2} 0 {22 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {23 * period_mc1} {vdd} {23 * period_mc1 + ramp_mc1} 0 {23 * period_mc1 + period_mc1 / 2} 0 {23 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {24 * period_mc1} {vdd} {24 * period_mc1 + ramp_mc1} 0 {24 * period_mc1 + period_mc1 / 2} 0 {24 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {25 * period_mc1} {vdd} {25 * period_mc1 + ramp_mc1} 0 {25 * period_mc1 + period_mc1 / 2} 0 {25 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {26 * period_mc1} {vdd} {26 * period_mc1 + ramp_mc1} 0 {26 * period_mc1 + period_mc1 / 2} 0 {26 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {27 * period_mc1} {vdd} {27 * period_mc1 + ramp_mc1} 0 {27 * period_mc1 + period_mc1 / 2} 0 {27 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {28 * period_mc1} {vdd} {28 * period_mc1 + ramp_mc1} 0 {28 * period_mc1 + period_mc1 / 2} 0 {28 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {29 * period_mc1} {vdd} {29 * period_mc1 + ramp_mc1} 0 {29 * period_mc1 + period_mc1 / 2} 0 {29 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {30 * period_mc1} {vdd} {30 * period_mc1 + ramp_mc1} 0 {30 * period_mc1 + period_mc1 / 2} 0 {30 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {31 * period_mc1} {vdd} {31 * period_mc1 + ramp_mc1} 0 {31 * period_mc1 + period_mc1 / 2} 0 {31 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {32 * period_mc1} {vdd} {32 * period_mc1 + ramp_mc1} 0 {32 * period_mc1 + period_mc1 / 2} 0 {32 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {33 * period_mc1} {vdd} {33 * period_mc1 + ramp_mc1} 0 {33 * period_mc1 + period_mc1 / 2} 0 {33 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {34 * period_mc1} {vdd} {34 * period_mc1 + ramp_mc1} 0 {34 * period_mc1 + period_mc1 / 2} 0 {34 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {35 * period_mc1} {vdd} {35 * period_mc1 + ramp_mc1} 0 {35 * period_mc1 + period_mc1 / 2} 0 {35 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {36 * period_mc1} {vdd} {36 * period_mc1 + ramp_mc1} 0 {36 * period_mc1 + period_mc1 / 2} 0 {36 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd}
+ {37 * period_mc1} {vdd} {37 * period_mc1 + ramp_mc1} 0 {37 * period_mc1 + period_mc1 / 2} 0 {37 * period_mc1 + period_mc1 / 2 + ramp_mc1} {vdd})
XDRIVE_MC1 CLK_MC1 IN_MC1 VDD 0 sg13g2_inv_2
XDUT_MC1 CLK_MC1 VDD_MC1 Q_MC1 VDD_MC1 0 presc23_1
XLOAD_MC1 Q_MC1 0 QLOAD_MC1 VDD 0 presc23_1
.ic v(xdut_MC1.qb) = {origin == 0 ? 0 : origin == 1 ? vdd : vdd}
.ic v(xdut_MC1.s1) = {origin == 0 ? 0 : origin == 1 ? 0 : vdd}
BWATCH_MC1 LOST_MC1 0 V = (v(xdut_MC1.y1) > 0.3 * {vdd}) * (v(xdut_MC1.y1) < 0.7 * {vdd}) + (v(xdut_MC1.s1) > 0.3 * {vdd}) * (v(xdut_MC1.s1) < 0.7 * {vdd}) + (v(xdut_MC1.y2) > 0.3 * {vdd}) * (v(xdut_MC1.y2) < 0.7 * {vdd}) + (v(xdut_MC1.qb) > 0.3 * {vdd}) * (v(xdut_MC1.qb) < 0.7 * {vdd})
RWATCH_MC1 LOST_MC1 WATCH_MC1 1k
CWATCH_MC1 WATCH_MC1 0 5e-13

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------

.control
let settle     = 8
let judged     = 24
let extra      = 5
let steps      = 8
let origins    = 3
let far        = 100000
let near       = 1e+08
let resolution = 20

echo "rate_search fmin_presc23_1"

* Frames start at the far end
let rate_mc0    = far
let passing_mc0 = near
let failing_mc0 = far
let active_mc0  = 1
let step = 0
while step lt steps + 2
  * Longest period sets the stop time, shortest the step cap
  let period_mc0 = 1 / rate_mc0
  let longest  = period_mc0
  let shortest = period_mc0
  let stop     = (settle + judged + extra) * longest
  let cap      = shortest / resolution
  let verdict_mc0 = 1

  * Every start state
  let origin = 0
  while origin lt origins
    alterparam period_mc0 = $&period_mc0
    alterparam period_mc1 = 1
    alterparam origin = $&origin
    reset
    stop when v(watch_mc0) > 0.5
    tran $&cap $&stop 0 $&cap
    delete all

    * Frame mc0: a run cut short is judged only if the watch ended it
    let points   = length(time)
    let last     = points - 1
    let before   = points - 2
    let complete = time[$&last] ge stop - cap
    let watched  = (complete eq 0) & (v(watch_mc0)[$&last] gt 0.5)
    let ones     = 0
    let spacing  = 0
    let swing    = 0
    let passes   = 0
    if complete

    * Frame mc0: CLK crossing of each edge from the window on
    let rail     = v(vdd_mc0)[0]
    let half     = rail / 2
    let above    = v(q_mc0) gt half
    let rise     = above[1, $&last] gt above[0, $&before]
    let fall     = above[0, $&before] gt above[1, $&last]
    let edges    = judged + 2 + 1
    let cross    = vector(edges)
    let j        = 0
    while j lt edges
      let opening = (settle + j + 1) * period_mc0
      let head    = nint(mean(time lt opening) * points)
      let tail    = nint(mean(time lt opening + period_mc0 / 2) * points) - 1
      let rising  = v(clk_mc0)[$&head, $&tail]
      let cross[$&j] = head + nint(mean(rising lt half) * length(rising))
      let j       = j + 1
    end

    * Frame mc0: rising Q crossings 2 edges apart, full swing between them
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
            let lowest = vecmin(v(q_mc0)[$&head, $&tail])
            let peak   = vecmax(v(q_mc0)[$&head, $&tail])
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
    if active_mc0
      echo "rate_step mc0 step $&step origin $&origin rate $&rate_mc0 ones $&ones spacing $&spacing swing $&swing passes $&passes complete $&complete watched $&watched"
    end
    set passes_mc0 = "$&passes"

    * Verdicts of the step
    setplot const
    let verdict_mc0 = verdict_mc0 & $passes_mc0
    destroy all
    let origin = origin + 1
  end

  * Next rate of each frame still searching
  if active_mc0
    if step eq 0
      if verdict_mc0
        let active_mc0 = 0
      else
        let rate_mc0 = near
      end
    else
      if step eq 1
        if verdict_mc0 eq 0
          let active_mc0 = 0
        end
      else
        if verdict_mc0
          let passing_mc0 = rate_mc0
        else
          let failing_mc0 = rate_mc0
        end
      end
      let rate_mc0 = sqrt(passing_mc0 * failing_mc0)
    end
  end
  let step = step + 1

  * A frame whose search is over keeps pace with one still searching
  let pace = 0
  if active_mc0
    let pace = rate_mc0
  end
  if pace eq 0
    let step = steps + 2
  end
  if active_mc0 eq 0
    let rate_mc0 = pace
  end
end

* Frames start at the far end
let rate_mc1    = far
let passing_mc1 = near
let failing_mc1 = far
let active_mc1  = 1
let step = 0
while step lt steps + 2
  * Longest period sets the stop time, shortest the step cap
  let period_mc1 = 1 / rate_mc1
  let longest  = period_mc1
  let shortest = period_mc1
  let stop     = (settle + judged + extra) * longest
  let cap      = shortest / resolution
  let verdict_mc1 = 1

  * Every start state
  let origin = 0
  while origin lt origins
    alterparam period_mc1 = $&period_mc1
    alterparam period_mc0 = 1
    alterparam origin = $&origin
    reset
    stop when v(watch_mc1) > 0.5
    tran $&cap $&stop 0 $&cap
    delete all

    * Frame mc1: a run cut short is judged only if the watch ended it
    let points   = length(time)
    let last     = points - 1
    let before   = points - 2
    let complete = time[$&last] ge stop - cap
    let watched  = (complete eq 0) & (v(watch_mc1)[$&last] gt 0.5)
    let ones     = 0
    let spacing  = 0
    let swing    = 0
    let passes   = 0
    if complete

    * Frame mc1: CLK crossing of each edge from the window on
    let rail     = v(vdd_mc1)[0]
    let half     = rail / 2
    let above    = v(q_mc1) gt half
    let rise     = above[1, $&last] gt above[0, $&before]
    let fall     = above[0, $&before] gt above[1, $&last]
    let edges    = judged + 3 + 1
    let cross    = vector(edges)
    let j        = 0
    while j lt edges
      let opening = (settle + j + 1) * period_mc1
      let head    = nint(mean(time lt opening) * points)
      let tail    = nint(mean(time lt opening + period_mc1 / 2) * points) - 1
      let rising  = v(clk_mc1)[$&head, $&tail]
      let cross[$&j] = head + nint(mean(rising lt half) * length(rising))
      let j       = j + 1
    end

    * Frame mc1: rising Q crossings 3 edges apart, full swing between them
    let previous = -1
    let j        = 0
    while j lt judged + 3
      let next    = j + 1
      let head    = cross[$&j] - 1
      let tail    = cross[$&next] - 2
      let count   = nint(mean(rise[$&head, $&tail]) * (tail - head + 1))
      if count gt 1
        let spacing = spacing + 1
      end
      if count gt 0
        if previous ge 0
          if j - previous eq 3
            let head   = cross[$&previous]
            let tail   = cross[$&j]
            let lowest = vecmin(v(q_mc1)[$&head, $&tail])
            let peak   = vecmax(v(q_mc1)[$&head, $&tail])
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
    let passes   = (ones eq judged / 3 + 1) & (spacing eq 0) & (swing eq 0)
    end
    if active_mc1
      echo "rate_step mc1 step $&step origin $&origin rate $&rate_mc1 ones $&ones spacing $&spacing swing $&swing passes $&passes complete $&complete watched $&watched"
    end
    set passes_mc1 = "$&passes"

    * Verdicts of the step
    setplot const
    let verdict_mc1 = verdict_mc1 & $passes_mc1
    destroy all
    let origin = origin + 1
  end

  * Next rate of each frame still searching
  if active_mc1
    if step eq 0
      if verdict_mc1
        let active_mc1 = 0
      else
        let rate_mc1 = near
      end
    else
      if step eq 1
        if verdict_mc1 eq 0
          let active_mc1 = 0
        end
      else
        if verdict_mc1
          let passing_mc1 = rate_mc1
        else
          let failing_mc1 = rate_mc1
        end
      end
      let rate_mc1 = sqrt(passing_mc1 * failing_mc1)
    end
  end
  let step = step + 1

  * A frame whose search is over keeps pace with one still searching
  let pace = 0
  if active_mc1
    let pace = rate_mc1
  end
  if pace eq 0
    let step = steps + 2
  end
  if active_mc1 eq 0
    let rate_mc1 = pace
  end
end
.endc

.end
