leakage: off current per um of the low-voltage nMOS and pMOS
* ----------------------------------------------------------------------------
* leakage.sp
* Off current of one micron of each low-voltage device
* ----------------------------------------------------------------------------

* A sizing deck, run by benches/sizing/run.py. Each device has its gate on
* its source and the whole supply across it, as a clocked stage-1 pMOS or a
* stage-1 nMOS has when it is off and the other side holds its node.

VDD VDD 0 {vdd}
VN  DRAIN_N 0 {vdd}
VP  DRAIN_P 0 0

XN DRAIN_N 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XP DRAIN_P VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

.control
set num_threads=1
op
let n_off_na = -i(vn) * 1e9
let p_off_na = i(vp) * 1e9
let ratio    = p_off_na / n_off_na
echo "n_off_na = $&n_off_na"
echo "p_off_na = $&p_off_na"
echo "p_to_n = $&ratio"
.endc

.end
