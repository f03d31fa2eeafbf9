duty monitor decisions from 40 to 60 % duty for make bist
.include ../circuits/bias.sp
.include ../circuits/outbuf.sp
.include ../circuits/duty_monitor.sp

.param duty=50 swing=0.58
.param period=1n edge=50p

* supply and bias
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
ven en 0 {vdd}
vfast fast 0 0
xbias en fast nbias_vco nbias_band nbias pbias vdd 0 bias
cw_nbias nbias 0 60f

* buffer held with one side on, for its swing
vhold_p hold_p 0 {vdd}
vhold_n hold_n 0 {vdd-0.5}
xswing hold_p hold_n swing_p swing_n nbias vdd 0 outbuf
cswing_p swing_p 0 150f
cswing_n swing_n 0 150f

* differential clock behind the buffer's output resistance and load
* The preset sources hold each side at its average for the operating point, so the
* monitor's filter starts at its settled level, and step to zero within a picosecond.
vsource_p pulse_p 0 pulse({vdd-swing} {vdd} 0 {edge} {edge} {duty/100*period-edge} {period})
vsource_n pulse_n 0 pulse({vdd} {vdd-swing} 0 {edge} {edge} {duty/100*period-edge} {period})
vpreset_p source_p pulse_p pwl(0 {swing*duty/100} 1p 0)
vpreset_n source_n pulse_n pwl(0 {-swing*duty/100} 1p 0)
rsource_p source_p clk_p 265
rsource_n source_n clk_n 265
cload_p clk_p 0 150f
cload_n clk_n 0 150f

* reference through a kit clock buffer
vref_in ref_in 0 pulse(0 {vdd} 0.5n 100p 100p 7.9n 16n)
xref_buffer ref_in 0 0 vdrive vdrive ref sky130_fd_sc_hd__clkbuf_4

* monitor, its flags into flop inputs
xmonitor clk_p clk_n ref hi lo nbias vdd 0 duty_monitor
chi hi 0 20f
clo lo 0 20f

.options method=trap
.control
set num_threads=1

* duties to decide, in percent, and the state kept in the constant plot so that it outlives each run
compose sweep start=40 stop=60 step=1
let count = length(sweep)
let index = 0
let duty_now = 0
let width = 0
let level = 0
let hi_v = 0
let lo_v = 0
let th_now = 0
let swing = 0
let supply = 0
let low = 0

* measure the buffer's swing and drive the clock with it
op
let swing = v(swing_p) - v(swing_n)
let supply = v(vdd)
let low = supply - swing
let replica = v(vdd) - v(xmonitor.replica)
let vth = v(xmonitor.th_hi) - v(xmonitor.th_lo)
echo "swing_v = $&swing"
echo "replica_v = $&replica"
echo "vth_v = $&vth"
destroy all

while index lt count
  let duty_now = sweep[index]

  * set the clock and the filter preset
  let width = duty_now / 100 * 1e-9 - 50e-12
  let level = swing * duty_now / 100
  alter @vsource_p[pulse] = [ $&low $&supply 0 50e-12 50e-12 $&width 1e-9 ]
  alter @vsource_n[pulse] = [ $&supply $&low 0 50e-12 50e-12 $&width 1e-9 ]
  alter @vpreset_p[pwl] = [ 0 $&level 1e-12 0 ]
  let level = -level
  alter @vpreset_n[pwl] = [ 0 $&level 1e-12 0 ]

  * two comparator clocks, the second one decides
  * A failed measurement keeps its old value, so each one starts at -1.
  tran 10p 20n 0 50p
  let hi_at = -1
  let lo_at = -1
  meas tran hi_at find v(hi) at=19.5n
  meas tran lo_at find v(lo) at=19.5n
  let hi_v = hi_at
  let lo_v = lo_at
  let th_now = v(xmonitor.th_hi)[0] - v(xmonitor.th_lo)[0]
  echo "decision $&duty_now $&hi_v $&lo_v $&th_now"
  destroy all
  let index = index + 1
end
echo "sweep done"
.endc
.end
