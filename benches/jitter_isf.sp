ring impulse sensitivity, differential charge kicks on each stage's outputs
.include ../circuits/bias.sp
.include ../circuits/vmid.sp
.include ../circuits/ring_reg.sp
.include ../circuits/vco.sp
.include ../circuits/div2.sp
.include ../circuits/cml2cmos.sp
.include ../circuits/tspc_div.sp
.include ../circuits/outbuf.sp

* lock point and kick plan
* A kick lands every slot, on stage 1, 2 and 3 in turn. A slot is cycles ring periods and
* 0.794 of one more, so each stage's kicks step 0.382 of a cycle and spread over it. The
* spread holds only for a period within about 0.1 % of the ring's, so agaris.jitter takes
* it from a run of the ring at the same lock point. Kick counts are per stage. The kicks
* start after 25 ns, because the ring and its regulated rail ring for about 12 ns after the start.
.param band=8 offset=0 period=1.0075n
.param charge=1f edge=5p settle=25n cycles=2
.param full_kicks=13 half_kicks=2
.param slot={(cycles + 0.794)*period}
.param turn={3*slot}
.param half_start={settle + full_kicks*turn}
.param stop={half_start + half_kicks*turn + cycles*period}

vdd vdd 0 {vdd}

* bias and mid level
ven en 0 {vdd}
vfast fast 0 0
xbias en fast nbias_vco nbias_band nbias pbias vdd 0 bias
xvmid nbias en fast vmid vpre_lo vpre_hi iref vdd_ring vdd 0 vmid
xreg en fast nbias vdd_ring vdd 0 ring_reg
cw_vdd_ring vdd_ring 0 20f
cw_nbias_vco nbias_vco 0 12f
cw_nbias_band nbias_band 0 12f
cw_nbias nbias 0 60f
cw_vmid vmid 0 30f
cw_vpre_lo vpre_lo 0 16f
cw_vpre_hi vpre_hi 0 16f
cw_iref iref 0 12f

* control inputs at the lock point
vvi vi vmid {offset}
vvp vp vmid 0
cw_vi vi 0 20f
cw_vp vp 0 20f

* band code
vband3 band3 0 {vdd*floor(band/8)}
vband2 band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband0 band0 0 {vdd*(band - 2*floor(band/2))}

* ring and its loads
xvco vi vp band3 band2 band1 band0 nbias_vco nbias_band ck_p ck_n dv_p dv_n vdd_ring 0 vco
xoutbuf ck_p ck_n clk_p clk_n nbias vdd 0 outbuf
xdiv2 dv_p dv_n q_p q_n nbias vdd 0 div2
xconvert q_p q_n d nbias vdd_ring vdd 0 cml2cmos
xcounter d sel1 sel0 fb vdd_ring 0 tspc_div
vsel1 sel1 0 {vdd}
vsel0 sel0 0 0
cw_ck_p ck_p 0 10f
cw_ck_n ck_n 0 10f
cw_dv_p dv_p 0 10f
cw_dv_n dv_n 0 10f
cload_p clk_p 0 150f
cload_n clk_n 0 150f
cw_q_p q_p 0 4f
cw_q_n q_n 0 4f
cw_d d 0 4f
cw_fb fb 0 20f

* Stage 1's outputs are brought out of the ring through 0 V sources. The extracted ring
* names them after Magic's labels, which agaris.jitter puts in place of ring1_p and ring1_n.
vring1_p ring1_p xvco.ring1_p 0
vring1_n ring1_n xvco.ring1_n 0

* charge kicks into each stage's p output and out of its n output, each through a sense source
ikick_full1 ring1_n kick_full1 pulse(0 {charge/edge} {settle} {edge} {edge} 0.01p {turn} {full_kicks})
vsense_full1 kick_full1 ring1_p 0
ikick_full2 dv_n kick_full2 pulse(0 {charge/edge} {settle + slot} {edge} {edge} 0.01p {turn} {full_kicks})
vsense_full2 kick_full2 dv_p 0
ikick_full3 ck_n kick_full3 pulse(0 {charge/edge} {settle + 2*slot} {edge} {edge} 0.01p {turn} {full_kicks})
vsense_full3 kick_full3 ck_p 0
ikick_half1 ring1_n kick_half1 pulse(0 {charge/(2*edge)} {half_start} {edge} {edge} 0.01p {turn} {half_kicks})
vsense_half1 kick_half1 ring1_p 0
ikick_half2 dv_n kick_half2 pulse(0 {charge/(2*edge)} {half_start + slot} {edge} {edge} 0.01p {turn} {half_kicks})
vsense_half2 kick_half2 dv_p 0
ikick_half3 ck_n kick_half3 pulse(0 {charge/(2*edge)} {half_start + 2*slot} {edge} {edge} 0.01p {turn} {half_kicks})
vsense_half3 kick_half3 ck_p 0

* The ring is kicked off its balanced state, which a symmetric netlist would otherwise hold.
.ic v(ck_p)={vdd} v(ck_n)={vdd-0.4}
* keep only the vectors that are measured or written out
.save v(ck_p) v(ck_n) v(dv_p) v(dv_n) v(ring1_p) v(ring1_n) v(d) v(nbias_vco) v(vmid)
+ i(vsense_full1) i(vsense_full2) i(vsense_full3) i(vsense_half1) i(vsense_half2) i(vsense_half3)
.options method=trap
.tran {period/200} {stop} 0 {period/200}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
meas tran tail_average avg v(nbias_vco) from=5n
meas tran vmid_average avg v(vmid) from=5n
echo "tail_v = $&tail_average"
echo "vmid_v = $&vmid_average"
wrdata isf.txt v(ck_p) v(ck_n) v(dv_p) v(dv_n) v(ring1_p) v(ring1_n) v(d) i(vsense_full1) i(vsense_full2) i(vsense_full3) i(vsense_half1) i(vsense_half2) i(vsense_half3)
.endc
.end
