* ring start-up from a cold supply
.include ../circuits/bias.sp
.include ../circuits/vmid.sp
.include ../circuits/ring_reg.sp
.include ../circuits/vco.sp
.include ../circuits/outbuf.sp
.include ../circuits/div2.sp
.include ../circuits/cml2cmos.sp

* The ring settles within 1 % by 0.82 us at ss, so 1.1 us leaves its last 20 cycles settled.
* The 40 ps step is about 25 steps a cycle at 1 GHz, because the run gives the model each
* cycle's frequency as a fraction of the settled one, which 50 steps a cycle moved by 0.2 %
* at most at 1.9 times the cost.
.param band=8 tstep=40p tstop=1.1u

* ramp the supply from zero
vdd vdd 0 pwl(0 0 200n {vdd})

* drive en and fast through kit buffers, fast high through the start
ven_src en_src 0 pwl(0 0 250n 0 260n {vdd})
vfast_src fast_src 0 pwl(0 0 200n 0 210n {vdd})
xen_buf en_src 0 0 vdd vdd en sky130_fd_sc_hd__clkbuf_4
xfast_buf fast_src 0 0 vdd vdd fast sky130_fd_sc_hd__clkbuf_4
xbias en fast nbias_vco nbias_band nbias pbias vdd 0 bias
xvmid nbias en fast vmid vpre_lo vpre_hi iref vdd_ring vdd 0 vmid
xreg en fast nbias vdd_ring vdd 0 ring_reg

* band code through kit buffers from the ramping supply
vb3_src b3_src 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb2_src b2_src 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1_src b1_src 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0_src b0_src 0 {vdd*(floor(band)-2*floor(band/2))}
xb3_buf b3_src 0 0 vdd vdd band3 sky130_fd_sc_hd__clkbuf_1
xb2_buf b2_src 0 0 vdd vdd band2 sky130_fd_sc_hd__clkbuf_1
xb1_buf b1_src 0 0 vdd vdd band1 sky130_fd_sc_hd__clkbuf_1
xb0_buf b0_src 0 0 vdd vdd band0 sky130_fd_sc_hd__clkbuf_1

* control inputs at vmid
vvi vi vmid 0
vvp vp vmid 0

* ring and its loads
xvco vi vp band3 band2 band1 band0 nbias_vco nbias_band ck_p ck_n dv_p dv_n vdd_ring 0 vco
xoutbuf ck_p ck_n clk_p clk_n nbias vdd 0 outbuf
xdiv2 dv_p dv_n q_p q_n nbias vdd 0 div2
cload_p clk_p 0 150f
cload_n clk_n 0 150f
xconvert q_p q_n d nbias vdd_ring vdd 0 cml2cmos
cload_d d 0 15f $ the counter's 16 clock gates

* seed the ring's restart
* At ss the ring stops for about 150 ns while vmid rises and then starts again from balance.
* Without a seed the phase of that restart came from rounding, which moves with the order of
* the extracted capacitors. A 10 nA sine across the outputs, far below the ring's own noise
* current, sets it instead.
iseed ck_p ck_n sin(0 10n 1g)

* routes between blocks
* The ring's two output routes differ by 0.5 fF, which stands for the drawn ring's own
* imbalance and lets the common-mode rise at start-up kick the ring off balance.
cw_nbias nbias 0 60f
cw_nbias_vco nbias_vco 0 12f
cw_nbias_band nbias_band 0 12f
cw_vdd_ring vdd_ring 0 20f
cw_vmid vmid 0 30f
cw_vpre_lo vpre_lo 0 16f
cw_vpre_hi vpre_hi 0 16f
cw_iref iref 0 12f
cw_ck_p ck_p 0 10f
cw_ck_n ck_n 0 10.5f
cw_dv_p dv_p 0 10f
cw_dv_n dv_n 0 10f
cw_q_p q_p 0 4f
cw_q_n q_n 0 4f
cw_d d 0 4f
cw_band3 band3 0 20f
cw_band2 band2 0 20f
cw_band1 band1 0 20f
cw_band0 band0 0 20f

* keep only the vectors that are written out, which saves memory and time on a long run
.save v(ck_p) v(ck_n) v(nbias_vco) v(vmid) v(en)
.options method=trap
.tran {tstep} {tstop}

.control
set num_threads=1
run
let ring = v(ck_p) - v(ck_n)
set wr_singlescale
set wr_vecnames
wrdata start.txt ring v(nbias_vco) v(vmid) v(en)
.endc
.end
