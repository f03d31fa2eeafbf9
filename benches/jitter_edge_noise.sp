noise of the divider's converter at its self-biased switching point
.include ../circuits/bias.sp
.include ../circuits/ring_reg.sp
.include ../circuits/cml2cmos.sp
.include ../circuits/tspc_div.sp

.param level=1.5

vdd vdd 0 {vdd}

* static controls through a driver resistance
ven en_drive 0 {vdd}
ren en_drive en 1k
vfast fast_drive 0 0
rfast fast_drive fast 1k

xbias en fast nbias_vco nbias pbias vdd 0 bias
cw_nbias_vco nbias_vco 0 12f
cw_nbias nbias 0 60f
xreg en fast nbias vdd_ring vdd 0 ring_reg
cw_vdd_ring vdd_ring 0 20f

* div2 outputs at their common level; the converter is AC-coupled and biases itself
vq_p q_p 0 {level}
vq_n q_n 0 {level}
xconvert q_p q_n d nbias vdd_ring 0 cml2cmos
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
