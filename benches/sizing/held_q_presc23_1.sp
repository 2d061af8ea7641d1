held_q_presc23_1: Q held low from state 00 to 10 while dividing by 3
* ----------------------------------------------------------------------------
* held_q_presc23_1.sp
* Schematic held-Q excursion of presc23_1 with MC = 1
* ----------------------------------------------------------------------------

* A sizing deck, run by benches/sizing/run.py on the CDL, in the frame of
* benches/held_q_tspc_dff_1.sp. Capture edge k of each clock starts its
* rising ramp at (k + 1) periods. Both copies start in state S1, S2 = 00 and
* divide by 3, so edges 0, 3, 6 and 9 take 00 to 10 and hold Q low while
* the second flip-flop captures a 0 once more. That is the one held output
* of the cell. Edges 0 to 2 settle the copies, and the cycles after edges 3,
* 6 and 9 are judged.

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

.param fast_period = 500p
.param fast_ramp   = {50p / 0.6}
.param slow_period = 1n
.param slow_ramp   = {250p / 0.6}
.param stop_time   = {11.5 * slow_period}

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

VDD VDD 0 {vdd}
VMC MC 0 {vdd}

* ----------------------------------------------------------------------------
* Fast edge, 2 GHz
* ----------------------------------------------------------------------------

VCLK_FAST CLK_FAST 0 PULSE(0 {vdd} {fast_period} {fast_ramp} {fast_ramp}
+                          {fast_period / 2 - fast_ramp} {fast_period})

XFAST CLK_FAST MC Q_FAST VDD 0 presc23_1
CQ_FAST Q_FAST 0 5f

* ----------------------------------------------------------------------------
* Slow edge, 1 GHz
* ----------------------------------------------------------------------------

VCLK_SLOW CLK_SLOW 0 PULSE(0 {vdd} {slow_period} {slow_ramp} {slow_ramp}
+                          {slow_period / 2 - slow_ramp} {slow_period})

XSLOW CLK_SLOW MC Q_SLOW VDD 0 presc23_1
CQ_SLOW Q_SLOW 0 5f

* State 00, S1 low and QB = !S2 high
.ic v(xfast.S1)=0 v(xfast.QB)={vdd} v(xslow.S1)=0 v(xslow.QB)={vdd}

* ----------------------------------------------------------------------------
* Held cycles
* ----------------------------------------------------------------------------

* Each window is 1 from a held edge to the next edge
VHOLD_FAST HOLD_FAST 0 PULSE(0 1 {4 * fast_period} 1p 1p {fast_period - 2p} {3 * fast_period})
VHOLD_SLOW HOLD_SLOW 0 PULSE(0 1 {4 * slow_period} 1p 1p {slow_period - 2p} {3 * slow_period})

* Distance of Q from the low rail it holds, either way
BMOVE_FAST MOVE_FAST 0 V = v(HOLD_FAST) * abs(v(Q_FAST))
BMOVE_SLOW MOVE_SLOW 0 V = v(HOLD_SLOW) * abs(v(Q_SLOW))

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------

.control
set num_threads=1
.endc

.tran 2p {stop_time}

.meas tran fast_move MAX v(MOVE_FAST) from={4 * fast_period} to={11 * fast_period}
.meas tran slow_move MAX v(MOVE_SLOW) from={4 * slow_period} to={11 * slow_period}

* Q must rise after each held cycle, or the copy is not dividing by 3
.meas tran fast_rise WHEN v(Q_FAST)={vdd / 2} RISE=3
.meas tran slow_rise WHEN v(Q_SLOW)={vdd / 2} RISE=3

* A window past the end of the run reads 0, so both clocks must reach edge 10
.meas tran fast_end WHEN v(CLK_FAST)={vdd / 2} RISE=11
.meas tran slow_end WHEN v(CLK_SLOW)={vdd / 2} RISE=11

.meas tran held_excursion_pct param='100 * max(fast_move, slow_move) / vdd + 0 * fast_end + 0 * slow_end + 0 * fast_rise + 0 * slow_rise'

.end
