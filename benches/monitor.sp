duty monitor trips and wrong flags from a real-edged differential clock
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
* The width at half swing is the pulse width plus one edge. The preset sources
* hold each side at its average for the operating point, so the monitor's filter
* starts at its settled level, and step to zero within a picosecond.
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

* case: 0 finds the trips and wrong flags, 1 compares decisions with 16-clock majorities
let majority = 0

* search state, kept in the constant plot so that it outlives each run
compose sweep values 10 30 44 47 50 53 56 70 90
compose majority_duties values 44 47 53 56
let count = length(sweep)
let sweep_hi = vector(count) * 0
let sweep_lo = vector(count) * 0
let resolution = 0.1
let phase = 0
let index = 0
let below = 0
let above = 0
let duty_now = 0
let hi_v = 0
let lo_v = 0
let th_now = 0
let half = 0
let hi_now = 0
let lo_now = 0
let find_low = 0
let find_high = 0
let last = 0
let first = 0
let clock = 0
let when = 0
let swing = 0
let supply = 0
let low = 0
let width = 0
let level = 0

* measure the buffer's swing and drive the clock with it
op
let swing = v(swing_p) - v(swing_n)
let supply = v(vdd)
let low = supply - swing
let half = supply / 2
let replica = v(vdd) - v(xmonitor.replica)
let vth = v(xmonitor.th_hi) - v(xmonitor.th_lo)
echo "swing_v = $&swing"
echo "replica_v = $&replica"
echo "vth_v = $&vth"
destroy all

* decide the sweep, then bisect each flag between the sweep's bracketing duties
* Every decision is echoed, so the bench rebuilds the trips from the decisions
* alone and checks the final bracket width.
while phase lt 3
  if majority
    let duty_now = majority_duties[index]
  else
    if phase eq 0
      let duty_now = sweep[index]
    else
      let duty_now = (below + above) / 2
    end
  end

  * set the clock and the filter preset
  let width = duty_now / 100 * 1e-9 - 50e-12
  let level = swing * duty_now / 100
  alter @vsource_p[pulse] = [ $&low $&supply 0 50e-12 50e-12 $&width 1e-9 ]
  alter @vsource_n[pulse] = [ $&supply $&low 0 50e-12 50e-12 $&width 1e-9 ]
  alter @vpreset_p[pwl] = [ 0 $&level 1e-12 0 ]
  let level = -level
  alter @vpreset_n[pwl] = [ 0 $&level 1e-12 0 ]

  * two comparator clocks, the second one decides
  tran 10p 20n 0 50p
  let hi_at = -1
  let lo_at = -1
  meas tran hi_at find v(hi) at=19.5n
  meas tran lo_at find v(lo) at=19.5n
  let hi_v = hi_at
  let lo_v = lo_at
  let th_now = v(xmonitor.th_hi)[0] - v(xmonitor.th_lo)[0]
  echo "decision $&duty_now $&hi_v $&lo_v $&th_now"
  let hi_now = hi_v gt half
  let lo_now = lo_v gt half
  destroy all

  * sixteen comparator clocks for the majority
  if majority
    tran 10p 244n 0 50p
    let clock = 0
    while clock lt 16
      let when = 3.5e-9 + clock * 16e-9
      let hi_at = -1
      let lo_at = -1
      meas tran hi_at find v(hi) at=$&when
      meas tran lo_at find v(lo) at=$&when
      echo "sample $&duty_now $&clock $&hi_at $&lo_at"
      let clock = clock + 1
    end
    destroy all
    let index = index + 1
    if index eq length(majority_duties)
      let phase = 3
    end
  end

  * record the sweep
  let find_low = 0
  let find_high = 0
  if (majority eq 0) & (phase eq 0)
    let sweep_hi[index] = hi_now
    let sweep_lo[index] = lo_now
    let index = index + 1
    if index eq count
      let find_low = 1
    end
  end

  * narrow the bracket, lo raised below its trip and hi above its own
  if (majority eq 0) & (phase eq 1)
    if lo_now
      let below = duty_now
    else
      let above = duty_now
    end
    if above - below le resolution
      let find_high = 1
    end
  end
  if (majority eq 0) & (phase eq 2)
    if hi_now
      let above = duty_now
    else
      let below = duty_now
    end
    if above - below le resolution
      let phase = 3
    end
  end

  * low bracket: the last raised sweep duty at or below 50 and the next one
  if find_low
    let last = -1
    let index = 0
    while index lt count - 1
      if (sweep[index] le 50) & sweep_lo[index]
        let last = index
      end
      let index = index + 1
    end
    let find_high = 1
    if last ge 0
      if sweep_lo[last + 1] eq 0
        let below = sweep[last]
        let above = sweep[last + 1]
        let phase = 1
        let find_high = 0
      end
    end
  end

  * high bracket: the first raised sweep duty at or above 50 and the one before
  if find_high
    let first = -1
    let index = count - 1
    while index gt 0
      if (sweep[index] ge 50) & sweep_hi[index]
        let first = index
      end
      let index = index - 1
    end
    let phase = 3
    if first gt 0
      if sweep_hi[first - 1] eq 0
        let below = sweep[first - 1]
        let above = sweep[first]
        let phase = 2
      end
    end
  end
end
echo "search done"
.endc
.end
