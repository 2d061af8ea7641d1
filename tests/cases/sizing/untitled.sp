* ----------------------------------------------------------------------------
* untitled.sp
* Sizing-runner case whose first line is no title
* ----------------------------------------------------------------------------

VDD VDD 0 {vdd}
R1 VDD 0 1k
.end
