pfd bench
.include ../circuits/bias.sp
.include ../circuits/vmid.sp
.include ../circuits/pfd.sp
.include ../circuits/cp_prop.sp
.include ../circuits/loop_filter.sp
.options method=trap
.param offset=0 hold_level=0

* supplies
vdd vdd 0 {vdd}
vpfd vdd_pfd 0 {vdd}

* reference and feedback, fb late by offset
vref ref_src 0 pulse(0 {vdd} 4n 50p 50p 7.95n 16n)
vfb fb_src 0 pulse(0 {vdd} {4n+offset} 50p 50p 7.95n 16n)
xbref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
xbfb fb_src 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_4
vhold hold 0 pwl(0 {vdd} 1n {vdd} 1.1n {hold_level*vdd})

* detector under test
xpfd ref fb hold up upb dn dnb lock_win vdd_pfd 0 pfd

* proportional pump and filter as load
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 {vdd}
vt0 trim0 0 0
xcp up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 iref vp vdd 0 cp_prop
xlf vp vi vmid 0 loop_filter

* pump reference and mid level from their own blocks, vi held at vmid
ven_src en_src 0 {vdd}
vfast_src fast_src 0 0
xen_buf en_src 0 0 vdd vdd en sky130_fd_sc_hd__clkbuf_1
xfast_buf fast_src 0 0 vdd vdd fast sky130_fd_sc_hd__clkbuf_1
xbias en fast nbias_vco nbias pbias vdd 0 bias
xvmid nbias en fast vmid vpre_lo vpre_hi iref vdd 0 vmid
vvi vi vmid 0
cw_nbias nbias 0 60f
cw_vmid vmid 0 30f
cw_iref iref 0 12f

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

.control
set num_threads=1
op
let half = v(vdd) / 2
set half_v = "$&half"
echo "pfd bench: supply $&v(vdd) V"

* sweep the phase error, fb late when the offset is positive
set names = ( lead2000 lead100 lead10 zero lag10 lag100 lag2000 )
set offsets = ( -2n -100p -10p 0 10p 100p 2n )
set index = 1
set worst_skew = 0
set reset_ps = -1
foreach offset $offsets
  set name = $names[$index]
  echo "pfd bench: fb late by $offset"
  alterparam offset = $offset
  reset
  tran 2p 38n 0 10p
  meas tran up_rise when v(up)=$half_v rise=1 td=17n
  meas tran up_fall when v(up)=$half_v fall=1 td=17n
  meas tran dn_rise when v(dn)=$half_v rise=1 td=17n
  meas tran dn_fall when v(dn)=$half_v fall=1 td=17n
  meas tran upb_fall when v(upb)=$half_v fall=1 td=17n
  meas tran upb_rise when v(upb)=$half_v rise=1 td=17n
  meas tran dnb_fall when v(dnb)=$half_v fall=1 td=17n
  meas tran dnb_rise when v(dnb)=$half_v rise=1 td=17n
  meas tran window find v(lock_win) at=33n
  meas tran supply_avg avg i(vpfd) from=18n to=34n

  * widths, overlap and skew of this case
  let up_ps = (up_fall - up_rise) * 1e12
  let dn_ps = (dn_fall - dn_rise) * 1e12
  let first_fall = up_fall
  if dn_fall lt up_fall
    let first_fall = dn_fall
  end
  let last_rise = up_rise
  if dn_rise gt up_rise
    let last_rise = dn_rise
  end
  let overlap_ps = (first_fall - last_rise) * 1e12
  let skew_ps = abs(upb_fall - up_rise) * 1e12
  if abs(upb_rise - up_fall) * 1e12 gt skew_ps
    let skew_ps = abs(upb_rise - up_fall) * 1e12
  end
  if abs(dnb_fall - dn_rise) * 1e12 gt skew_ps
    let skew_ps = abs(dnb_fall - dn_rise) * 1e12
  end
  if abs(dnb_rise - dn_fall) * 1e12 gt skew_ps
    let skew_ps = abs(dnb_rise - dn_fall) * 1e12
  end
  let worst_so_far = $worst_skew
  if skew_ps gt worst_so_far
    set worst_skew = "$&skew_ps"
  end
  let lock_flag = window gt $half_v
  echo "up_ps_$name = $&up_ps"
  echo "dn_ps_$name = $&dn_ps"
  echo "overlap_ps_$name = $&overlap_ps"
  echo "skew_ps_$name = $&skew_ps"
  echo "lock_win_$name = $&lock_flag"
  let supply_ua = -supply_avg * 1e6
  echo "pfd_current_ua_$name = $&supply_ua"

  * the reset pulse is the wider output at zero phase error
  if $index = 4
    set reset_ps = "$&up_ps"
    if dn_ps gt up_ps
      set reset_ps = "$&dn_ps"
    end
  end
  let next = $index + 1
  set index = "$&next"
end
echo "worst_skew_ps = $worst_skew"
let reset_pulse = $reset_ps
if reset_pulse lt 0
  echo "pfd bench: no reset pulse measured at zero phase error"
  quit 1
end
echo "reset_pulse_ps = $&reset_pulse"

* hold asserted with fb late by 2 ns
echo "pfd bench: hold asserted"
alterparam offset = 2n
alterparam hold_level = 1
reset
tran 2p 38n 0 10p
meas tran up_hold_max max v(up) from=17n to=36n
meas tran dn_hold_max max v(dn) from=17n to=36n
echo "up_max_in_hold_v = $&up_hold_max"
echo "dn_max_in_hold_v = $&dn_hold_max"
.endc
.end
