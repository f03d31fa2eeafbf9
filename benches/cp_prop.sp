cp_prop bench
.include ../circuits/pfd.sp
.include ../circuits/cp_prop.sp
.include ../circuits/loop_filter.sp
.options method=trap
.param offset=2n code=10 tie=1e9

* supplies
vdd vdd 0 {vdd}
vcp vdd_cp 0 {vdd}

* reference and feedback, fb late by offset
vref ref_src 0 pulse(0 {vdd} 4n 50p 50p 7.95n 16n)
vfb fb_src 0 pulse(0 {vdd} {4n+offset} 50p 50p 7.95n 16n)
xbref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
xbfb fb_src 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_4

* hold clears the detector at start
vhold hold 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xpfd ref fb hold up upb dn dnb lock_win vdd 0 pfd
xlogic lock_win 0 0 vdd vdd lock_seen sky130_fd_sc_hd__inv_1

* trim code, one bit a source
vt5 trim5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 trim0 0 {vdd*(floor(code)-2*floor(code/2))}

* pump reference, eight units fed 45 uA as in the vmid block
iiref iref 0 45u
xdiode iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8

* pump under test into the real filter
xcp up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 iref vp vdd_cp 0 cp_prop
xlf vp vi vmid 0 loop_filter

* vmid buffer stands as a source behind 50 ohm, vi held
vmid vmid_src 0 0.9
rmid vmid_src vmid 50
vvi vi 0 0.9

* optional tie of vp to 0.9 V for current readings
vheld held 0 0.9
rtie vp held {tie}

* integral pump switch gates
xgup 0 up 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xgupb 0 upb 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xgdn 0 dn 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xgdnb 0 dnb 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* wires to both pumps, about 25 um each
cw_up up 0 6f
cw_upb upb 0 6f
cw_dn dn 0 6f
cw_dnb dnb 0 6f
cw_lock_win lock_win 0 5f

* separate filter copy for R and C readings
xlfm fvp fvi fvmid 0 loop_filter
vfvp fvp 0 dc 1.0 ac 1
vfvi fvi 0 dc 0.9 ac 0
vfvmid fvmid 0 dc 0.9

.control
set num_threads=1

* read the filter
echo "cp_prop bench: filter readings"
op
let r_kohm = 0.1 / abs(i(vfvp)) / 1e3
echo "r_kohm = $&r_kohm"
ac lin 1 1meg 1meg
let cr_pf = abs(imag(i(vfvp))) / (2 * pi * 1e6) * 1e12
echo "cr_pf = $&cr_pf"
alter vfvp ac = 0
alter vfvi ac = 1
ac lin 1 1meg 1meg
let ci_pf = abs(imag(i(vfvi))) / (2 * pi * 1e6) * 1e12
echo "ci_pf = $&ci_pf"

* pump current with vp tied, long up then long dn pulse
alterparam tie = 1m
foreach code 0 10 63
  echo "cp_prop bench: code $code"
  alterparam code = $code
  alterparam offset = 2n
  reset
  tran 5p 50n 0 10p
  meas tran sink avg i(vheld) from=37n to=38n
  let ip_sink_ua = -sink * 1e6
  set ip_sink = "$&ip_sink_ua"
  alterparam offset = -2n
  reset
  tran 5p 50n 0 10p
  meas tran source avg i(vheld) from=35n to=36n
  let ip_sink_ua = $ip_sink
  let ip_source_ua = source * 1e6
  * Iu is 45 uA / 8 from the bench diode
  let units = ip_sink_ua / 5.625
  echo "ip_sink_ua_code$code = $&ip_sink_ua"
  echo "ip_source_ua_code$code = $&ip_source_ua"
  echo "ip_units_code$code = $&units"
end

* ten up-dominant pulses into the filter, code 10
echo "cp_prop bench: ten up-dominant pulses"
alterparam tie = 1e9
alterparam code = 10
alterparam offset = 2n
reset
tran 5p 170n 0 10p
meas tran vp_start find v(vp) at=3.9n
meas tran vp_avg avg v(vp) from=4n to=164n
meas tran vp_low min v(vp) from=4n to=164n
meas tran vp_tenth find v(vp) at=150.6n
let vp_shift_mv = (vp_avg - vp_start) * 1e3
let vp_low_mv = (vp_low - vp_start) * 1e3
let vp_tenth_mv = (vp_tenth - vp_start) * 1e3
let sign_ok = vp_shift_mv lt 0
echo "vp_shift_mv = $&vp_shift_mv"
echo "vp_low_mv = $&vp_low_mv"
echo "vp_tenth_pulse_mv = $&vp_tenth_mv"
echo "sign_ok = $&sign_ok"

* zero phase error, ripple and standing current
echo "cp_prop bench: zero phase error"
alterparam offset = 0
reset
tran 5p 100n 0 10p
meas tran vp_max0 max v(vp) from=50n to=98n
meas tran vp_min0 min v(vp) from=50n to=98n
meas tran vp_avg0 avg v(vp) from=50n to=98n
meas tran supply avg i(vcp) from=50n to=98n
let ripple_mv = (vp_max0 - vp_min0) * 1e3
let offset_mv = (vp_avg0 - 0.9) * 1e3
let cp_current_ua = -supply * 1e6
echo "vp_ripple_mv_zero = $&ripple_mv"
echo "vp_offset_mv_zero = $&offset_mv"
echo "cp_current_ua = $&cp_current_ua"
.endc
.end
