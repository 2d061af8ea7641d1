garbled: a deck with an instance of no known subcircuit
* ----------------------------------------------------------------------------
* garbled.sp
* Sizing-runner case that ngspice must refuse
* ----------------------------------------------------------------------------

VDD VDD 0 {vdd}
XNONE VDD 0 no_such_cell

.control
set num_threads=1
op
let quarter = 0.25
echo "quarter = $&quarter"
.endc

.end
