model loop filter
.include ../circuits/loop_filter.sp

* filter driven at both outputs, vmid held
xfilter vp vi vmid 0 loop_filter
vvp vp 0 dc 1.0 ac 1
vvi vi 0 dc 0.9 ac 0
vvmid vmid 0 dc 0.9

.control
set num_threads=1

* R from the current at 0.1 V across it
op
let r_ohm = 0.1 / abs(i(vvp))
echo "r_ohm = $&r_ohm"

* Cr and Ci from the admittance at 1 MHz, one output driven at a time
ac lin 1 1meg 1meg
let cr_f = abs(imag(i(vvp))) / (2 * pi * 1e6)
echo "cr_f = $&cr_f"
alter vvp ac = 0
alter vvi ac = 1
ac lin 1 1meg 1meg
let ci_f = abs(imag(i(vvi))) / (2 * pi * 1e6)
echo "ci_f = $&ci_f"
.endc
.end
