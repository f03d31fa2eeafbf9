supply paths at the lock point: ripple transfers at 1 MHz and each block's timing against its rail
.include ../circuits/bias.sp
.include ../circuits/vmid.sp
.include ../circuits/vco.sp
.include ../circuits/div2.sp
.include ../circuits/cml2cmos.sp
.include ../circuits/tspc_div.sp
.include ../circuits/pfd.sp
.include ../circuits/cp_prop.sp
.include ../circuits/cp_int.sp
.include ../circuits/loop_filter.sp
.include ../circuits/outbuf.sp

.param band=8 offset=0 code=14 ring_drop=0 ripple_frequency=1meg tstop=12n
.csparam ring_drop={ring_drop}
.csparam supply_level={vdd}
.csparam ripple_frequency={ripple_frequency}
.csparam tstop={tstop}

* supplies
* vdd carries the ac ripple and feeds the bias, vmid and the pumps. The ring, cml2cmos's output
* stages and tspc_div sit on supply_ring, ring_drop below vdd where a regulator sets their rail,
* and div2, cml2cmos's input pair, the output buffer and the detector on supply_block. The
* control loop steps each of those two rails on its own.
vdd vdd 0 dc {vdd} ac 1
vdd_ring supply_ring 0 {vdd-ring_drop}
vdd_block supply_block 0 {vdd}
vdrive vdrive 0 {vdd}

* bias and mid level
ven en 0 {vdd}
vfast fast 0 0
xbias en fast nbias_vco nbias_band nbias pbias vdd 0 bias
xvmid nbias en fast vmid vpre_lo vpre_hi iref supply_ring vdd 0 vmid
cw_nbias_vco nbias_vco 0 12f
cw_nbias_band nbias_band 0 12f
cw_nbias nbias 0 60f
cw_vmid vmid 0 30f
cw_vpre_lo vpre_lo 0 16f
cw_vpre_hi vpre_hi 0 16f
cw_iref iref 0 12f

* ring at the lock point, loaded by the output buffer and the divider
vb3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 band0 0 {vdd*(floor(band)-2*floor(band/2))}
vvi vi vmid {offset}
vvp vp vmid 0
cw_vi vi 0 20f
cw_vp vp 0 20f
xvco vi vp band3 band2 band1 band0 nbias_vco nbias_band ck_p ck_n dv_p dv_n supply_ring 0 vco
xoutbuf ck_p ck_n clk_p clk_n nbias supply_block 0 outbuf
cload_p clk_p 0 150f
cload_n clk_n 0 150f
cw_ck_p ck_p 0 10f
cw_ck_n ck_n 0 10f
cw_dv_p dv_p 0 10f
cw_dv_n dv_n 0 10f

* divider chain at N = 16
vsel1 sel1 0 {vdd}
vsel0 sel0 0 0
xdiv2 dv_p dv_n q_p q_n nbias supply_block 0 div2
xconvert q_p q_n d nbias supply_ring supply_block 0 cml2cmos
xcounter d sel1 sel0 fb supply_ring 0 tspc_div
cw_q_p q_p 0 4f
cw_q_n q_n 0 4f
cw_d d 0 4f
cw_fb fb 0 20f

* detector, from the reference through a kit clock buffer and from the divider
vref_in ref_in 0 pulse(0 {vdd} 6n 100p 100p 7.9n 16n)
xref_buffer ref_in 0 0 vdrive vdrive ref sky130_fd_sc_hd__clkbuf_2
vhold hold 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xpfd ref fb hold up upb dn dnb lock_win supply_block 0 pfd
xlock_load lock_win 0 0 vdrive vdrive lock_win_b sky130_fd_sc_hd__inv_1
cw_ref ref 0 30f
cw_lock_win lock_win 0 20f

* pumps into the loop filter
* The filter's vi holds its level through 1 H, which passes no ripple at 1 MHz.
vt5 trim5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 trim0 0 {vdd*(floor(code)-2*floor(code/2))}
vpreset preset 0 0
vpreset_sel1 preset_sel1 0 0
vpreset_sel0 preset_sel0 0 0
xprop up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 iref filter_vp vdd 0 cp_prop
xint up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 iref preset preset_sel1 preset_sel0
+ vmid vpre_lo vpre_hi filter_vi vdd 0 cp_int
xfilter filter_vp filter_vi vmid 0 loop_filter
vvi_level vi_level vmid {offset}
lvi_level filter_vi vi_level 1
cw_up up 0 8f
cw_upb upb 0 8f
cw_dn dn 0 8f
cw_dnb dnb 0 8f
cw_filter_vp filter_vp 0 20f
cw_filter_vi filter_vi 0 20f

* ring kicked off balance, counter out of its lock-up state
* From this state at N = 16 fb rises near 2.8 and 8.8 ns on a 1.8 V rail, and the second rise
* and the reference's first edge near 6.3 ns are timed. The divider is 0.4 ns slower on a
* regulated rail, so the run stops at 12 ns.
.ic v(ck_p)={vdd} v(ck_n)={vdd-0.4}
.ic v(xcounter.xflop1.qb)={vdd-ring_drop} v(xcounter.xflop2.qb)=0 v(xcounter.xflop3.qb)={vdd-ring_drop} v(xcounter.xflop4.qb)=0
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ripple from vdd to vi - vp and to the tail line, with the detector held
ac lin 1 $&ripple_frequency $&ripple_frequency
let control = v(filter_vi) - v(filter_vp)
let control_re = real(control)
let control_im = imag(control)
let tail_re = real(v(nbias_vco))
let tail_im = imag(v(nbias_vco))
echo "control_re = $&control_re"
echo "control_im = $&control_im"
echo "tail_re = $&tail_re"
echo "tail_im = $&tail_im"
setplot const
let vdd_level = supply_level

* rails stepped in turn, each transient from the same start
* Loop vectors live in the const plot, so every transient's plot still sees them. A negative
* list value is in parentheses, or compose reads it as a subtraction.
compose ring_steps values (-20m) 20m (-20m)
compose block_steps values (-20m) (-20m) 20m
let index = 0
while index < length(ring_steps)
  setplot const
  let ring_level = vdd_level - ring_drop + ring_steps[index]
  let block_level = vdd_level + block_steps[index]
  alter vdd_ring dc = $&ring_level
  alter vdd_block dc = $&block_level
  tran 10p $&tstop 0 10p
  let ring_current = -mean(i(vdd_ring))
  echo "ring_current_$&index = $&ring_current"
  wrdata case_{$&index}.txt v(ck_p) v(ck_n) v(clk_p) v(clk_n) v(dv_p) v(dv_n) v(q_p) v(q_n) v(d) v(fb) v(ref) v(up) v(dn)
  setplot const
  echo "ring_rail_$&index = $&ring_level"
  echo "block_rail_$&index = $&block_level"
  let index = index + 1
end
.endc
.end
