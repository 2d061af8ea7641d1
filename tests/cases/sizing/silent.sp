silent: a deck that runs and prints no figure
* ----------------------------------------------------------------------------
* silent.sp
* Sizing-runner case that must fail for want of a figure
* ----------------------------------------------------------------------------

VDD VDD 0 {vdd}
R1 VDD 0 1k

.control
set num_threads=1
op
echo "the operating point ran"
.endc

.end
