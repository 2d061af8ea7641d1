held_q_tspc_nanddff_1: Q held over repeated captures of 1 and of 0
* ----------------------------------------------------------------------------
* held_q_tspc_nanddff_1.sp
* Held-Q excursion of tspc_nanddff_1 capturing 1,1,0,0
* ----------------------------------------------------------------------------

* Capture edge k of each clock starts its rising ramp at (k + 1) periods.
* B is tied high and A follows 0,0,1,1 from edge 0, so Q follows 1,1,0,0:
* edges 1, 5, 9 hold a 1 and edges 3, 7, 11 hold a 0. Edges 0 to 3 settle
* the cell, and the held cycles after edges 5, 7, 9 and 11 are judged. A
* 20-80 % slew of 250 ps can't swing rail to rail within a 500 ps period, so
* the slow edge runs at 1 GHz.

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

.param fast_period = 500p
.param fast_ramp   = {50p / 0.6}
.param slow_period = 1n
.param slow_ramp   = {250p / 0.6}
.param data_ramp   = {50p / 0.6}
.param stop_time   = {13.5 * slow_period}

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

VDD VDD 0 {vdd}

* ----------------------------------------------------------------------------
* Fast edge, 2 GHz
* ----------------------------------------------------------------------------

VCLK_FAST CLK_FAST 0 PULSE(0 {vdd} {fast_period} {fast_ramp} {fast_ramp}
+                          {fast_period / 2 - fast_ramp} {fast_period})

* A settles as the CLK high phase ends
VA_FAST A_FAST 0 PULSE(0 {vdd} {2.5 * fast_period - data_ramp} {data_ramp} {data_ramp}
+                      {2 * fast_period - data_ramp} {4 * fast_period})

XFAST CLK_FAST A_FAST VDD Q_FAST VDD 0 tspc_nanddff_1
CQ_FAST Q_FAST 0 5f

* ----------------------------------------------------------------------------
* Slow edge, 1 GHz
* ----------------------------------------------------------------------------

VCLK_SLOW CLK_SLOW 0 PULSE(0 {vdd} {slow_period} {slow_ramp} {slow_ramp}
+                          {slow_period / 2 - slow_ramp} {slow_period})

VA_SLOW A_SLOW 0 PULSE(0 {vdd} {2.5 * slow_period - data_ramp} {data_ramp} {data_ramp}
+                      {2 * slow_period - data_ramp} {4 * slow_period})

XSLOW CLK_SLOW A_SLOW VDD Q_SLOW VDD 0 tspc_nanddff_1
CQ_SLOW Q_SLOW 0 5f

* ----------------------------------------------------------------------------
* Held cycles
* ----------------------------------------------------------------------------

* Each window is 1 from a held edge to the next edge
VHIGH_FAST HIGH_FAST 0 PULSE(0 1 {2 * fast_period} 1p 1p {fast_period - 2p} {4 * fast_period})
VLOW_FAST  LOW_FAST  0 PULSE(0 1 {4 * fast_period} 1p 1p {fast_period - 2p} {4 * fast_period})
VHIGH_SLOW HIGH_SLOW 0 PULSE(0 1 {2 * slow_period} 1p 1p {slow_period - 2p} {4 * slow_period})
VLOW_SLOW  LOW_SLOW  0 PULSE(0 1 {4 * slow_period} 1p 1p {slow_period - 2p} {4 * slow_period})

* Distance of Q from the rail it holds, either way
BMOVE_FAST MOVE_FAST 0 V = v(LOW_FAST) * abs(v(Q_FAST))
+                        + v(HIGH_FAST) * abs({vdd} - v(Q_FAST))
BMOVE_SLOW MOVE_SLOW 0 V = v(LOW_SLOW) * abs(v(Q_SLOW))
+                        + v(HIGH_SLOW) * abs({vdd} - v(Q_SLOW))

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------

.tran 2p {stop_time}

.meas tran fast_move MAX v(MOVE_FAST) from={5 * fast_period} to={13 * fast_period}
.meas tran slow_move MAX v(MOVE_SLOW) from={5 * slow_period} to={13 * slow_period}

* A window past the end of the run reads 0, so both clocks must reach edge 12
.meas tran fast_end WHEN v(CLK_FAST)={vdd / 2} RISE=13
.meas tran slow_end WHEN v(CLK_SLOW)={vdd / 2} RISE=13

.meas tran held_excursion_pct param='100 * max(fast_move, slow_move) / vdd + 0 * fast_end + 0 * slow_end'

.end
