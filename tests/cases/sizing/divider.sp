divider: a resistive divider whose figure is known by hand
* ----------------------------------------------------------------------------
* divider.sp
* Sizing-runner case with one figure, 0.25 of VDD
* ----------------------------------------------------------------------------

VDD VDD 0 {vdd}
R1 VDD OUT 3k
R2 OUT 0 1k

.control
set num_threads=1
op
let quarter = v(out) / v(vdd)
echo "quarter = $&quarter"
.endc

.end
