* cp_int block bench: pump current at three vi levels and preset settling
.include ../circuits/cp_int.sp
.include ../circuits/loop_filter.sp
.options method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* pump reference, a stand-in for the vmid block's iref diode at 45 uA
vddref vddref 0 {vdd}
xirefdiode iref iref vddref vddref sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
iiref iref 0 45u

* mid-level and preset levels through their buffer's output resistance
vmidsrc vmidraw 0 0.9
rmid vmidraw vmid 100
vlosrc vloraw 0 0.7
rlo vloraw vpre_lo 100
vhisrc vhiraw 0 1.1
rhi vhiraw vpre_hi 100

* pulses of 1 and 3 ns: up alone at 40 and 80 ns, down alone at 120 and 160 ns, both at 200 and 240 ns
vupsrc upraw 0 pwl(0 0 40n 0 40.05n {vdd} 41.05n {vdd} 41.1n 0 80n 0 80.05n {vdd} 83.05n {vdd} 83.1n 0 200n 0 200.05n {vdd} 201.05n {vdd} 201.1n 0 240n 0 240.05n {vdd} 243.05n {vdd} 243.1n 0)
vupbsrc upbraw 0 pwl(0 {vdd} 40n {vdd} 40.05n 0 41.05n 0 41.1n {vdd} 80n {vdd} 80.05n 0 83.05n 0 83.1n {vdd} 200n {vdd} 200.05n 0 201.05n 0 201.1n {vdd} 240n {vdd} 240.05n 0 243.05n 0 243.1n {vdd})
vdnsrc dnraw 0 pwl(0 0 120n 0 120.05n {vdd} 121.05n {vdd} 121.1n 0 160n 0 160.05n {vdd} 163.05n {vdd} 163.1n 0 200n 0 200.05n {vdd} 201.05n {vdd} 201.1n 0 240n 0 240.05n {vdd} 243.05n {vdd} 243.1n 0)
vdnbsrc dnbraw 0 pwl(0 {vdd} 120n {vdd} 120.05n 0 121.05n 0 121.1n {vdd} 160n {vdd} 160.05n 0 163.05n 0 163.1n {vdd} 200n {vdd} 200.05n 0 201.05n 0 201.1n {vdd} 240n {vdd} 240.05n 0 243.05n 0 243.1n {vdd})
rup upraw up 500
rupb upbraw upb 500
rdn dnraw dn 500
rdnb dnbraw dnb 500

* code 10, preset off, then level select steps from vpre_lo to vpre_hi at 20 ns
vcode1 trimhi 0 {vdd}
vcode0 trimlo 0 0
vpreset presetraw 0 0
vsel1 sel1raw 0 pwl(0 0 20n 0 20.1n {vdd})
vsel0 sel0raw 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpreset presetraw preset 1k
rsel1 sel1raw preset_sel1 1k
rsel0 sel0raw preset_sel0 1k

xpump up upb dn dnb trimlo trimlo trimhi trimlo trimhi trimlo iref preset preset_sel1 preset_sel0
+ vmid vpre_lo vpre_hi vi vdd vss cp_int

* loop filter as the load, and the held vi
xfilter vp vi vmid vss loop_filter
vhold vh 0 0.9
rsense vh vi 10

.control
set num_threads=1
let levels = vector(3)
let levels[0] = 0.6
let levels[1] = 0.9
let levels[2] = 1.2
let index = 0
foreach tag lo mid hi
  let level = levels[index]
  alter vhold dc = $&level
  tran 10p 280n
  let iv = i(vhold)
  meas tran qidle integ iv from=5n to=35n
  meas tran supply avg i(vdd) from=5n to=35n
  meas tran q1up integ iv from=35n to=75n
  meas tran q3up integ iv from=75n to=115n
  meas tran q1dn integ iv from=115n to=155n
  meas tran q3dn integ iv from=155n to=195n
  meas tran q1both integ iv from=195n to=235n
  meas tran q3both integ iv from=235n to=275n
  let iup_ua = (q3up - q1up) / 2n * 1e6
  let idn_ua = -(q3dn - q1dn) / 2n * 1e6
  let mismatch_pct = 200 * (iup_ua - idn_ua) / (iup_ua + idn_ua)
  let both_net_pct = 100 * (q3both - q1both) / 2n * 1e6 / idn_ua
  let leak_na = qidle / 30n * 1e9
  let vi_level = v(vi)[0]
  echo "vi_v_$tag = $&vi_level"
  echo "ii_up_ua_$tag = $&iup_ua"
  echo "ii_dn_ua_$tag = $&idn_ua"
  echo "ii_mismatch_pct_$tag = $&mismatch_pct"
  echo "ii_both_net_pct_$tag = $&both_net_pct"
  echo "vi_leak_na_$tag = $&leak_na"
  let supply_ua = -supply * 1e6
  echo "supply_ua_$tag = $&supply_ua"
  let index = index + 1
end

* release vi, turn the preset on, then step the level from vpre_lo to vpre_hi
let supply = v(vdd)[0]
alter rsense = 1e12
alter vpreset dc = $&supply
tran 20p 400n
meas tran vfinal find v(vi) at=400n
meas tran vstart find v(vi) at=19n
let err = abs(v(vi) - vfinal)
meas tran tlast when err=1m cross=last
let preset_settle_ns = (tlast - 20n) * 1e9
let preset_start_mv = (vstart - 0.7) * 1e3
let preset_error_mv = (vfinal - 1.1) * 1e3
echo "preset_settle_ns = $&preset_settle_ns"
echo "preset_start_mv = $&preset_start_mv"
echo "preset_error_mv = $&preset_error_mv"
.endc
.end
