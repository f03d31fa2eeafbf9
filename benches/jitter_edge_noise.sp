noise of the divider's converter at its switching point
.include ../circuits/bias.sp
.include ../circuits/ring_reg.sp
.include ../circuits/cml2cmos.sp
.include ../circuits/tspc_div.sp

* div2's outputs swing 0.4 V down from vdd, so they cross 0.2 V below it
.param level_drop=0.2

vdd vdd 0 {vdd}

* static controls through a driver resistance
ven en_drive 0 {vdd}
ren en_drive en 1k
vfast fast_drive 0 0
rfast fast_drive fast 1k

xbias en fast nbias_vco nbias_band nbias pbias vdd 0 bias
cw_nbias_vco nbias_vco 0 12f
cw_nbias_band nbias_band 0 12f
cw_nbias nbias 0 60f
xreg en fast nbias vdd_ring vdd 0 ring_reg
cw_vdd_ring vdd_ring 0 20f

* div2 outputs at their crossing level, apart by the input offset that holds d mid-rail
* A servo far slower than the noise sweep sets that offset at the operating point and is
* inert from 1 kHz up.
vq_n q_n 0 {vdd-level_drop}
eoffset q_p q_n d_slow half -10
ehalf half 0 vdd_ring 0 0.5
rservo d d_slow 1g
cservo d_slow 0 1
xconvert q_p q_n d nbias vdd_ring vdd 0 cml2cmos
xcounter d sel1 sel0 fb vdd_ring 0 tspc_div
vsel1 sel1 0 {vdd}
vsel0 sel0 0 0
cw_d d 0 4f
cw_fb fb 0 20f

* input reference for .noise, only the output density is used
vac_ref ac_ref 0 dc 0 ac 1
rac_ref ac_ref 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let offset = v(q_p) - v(q_n)
echo "offset_v = $&offset"
let rail = v(vdd_ring)
echo "rail_v = $&rail"
let d_level = v(d)
echo "d_v = $&d_level"
noise v(d) vac_ref dec 10 1k 10g
setplot previous
wrdata d.txt onoise_spectrum
setplot next
let total = onoise_total
echo "d_noise_total_v = $&total"
.endc
.end
