* closed transistor loop from preset codes
.include ../circuits/pll.sp

* codes, start levels, reference and hold timing
* divide_code 0, 1 and 2 count 12, 14 and 16. A ref_delay or hold_release past tstop
* keeps the reference still or the detector held for the whole run.
.param band=8 trim=20 divide_code=2 vi_start=0.9 vp_start=0.9
.param ref_delay=1 hold_release=1 tstep=20p tstop=110n
.param ref_period=16n edge=100p

* sine ripple on vdd from ripple_start, none by default
.param ripple=0 ripple_frequency=1meg ripple_start=0

* supplies, the bench's drivers on their own
vdd vdd 0 dc {vdd} sin({vdd} {ripple} {ripple_frequency} {ripple_start})
vdrive vdrive 0 {vdd}

* reference and hold through kit clock buffers
vref_in ref_in 0 pulse(0 {vdd} {ref_delay} {edge} {edge} {ref_period/2-edge} {ref_period})
xref_buffer ref_in 0 0 vdrive vdrive ref sky130_fd_sc_hd__clkbuf_2
vhold_in hold_in 0 pwl(0 {vdd} {hold_release} {vdd} {hold_release+edge} 0)
xhold_buffer hold_in 0 0 vdrive vdrive hold sky130_fd_sc_hd__clkbuf_1

* static codes
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0 0 {vdd*(floor(band)-2*floor(band/2))}
vtrim5 trim5 0 {vdd*(floor(trim/32)-2*floor(trim/64))}
vtrim4 trim4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vtrim3 trim3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(floor(trim)-2*floor(trim/2))}
vsel1 sel1 0 {vdd*(floor(divide_code/2)-2*floor(divide_code/4))}
vsel0 sel0 0 {vdd*(floor(divide_code)-2*floor(divide_code/2))}
vpreset preset 0 0
vpreset_sel1 preset_sel1 0 0
vpreset_sel0 preset_sel0 0 0
ven en 0 {vdd}
vfast fast 0 0

* the top, loaded like its pins
xpll ref band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 sel1 sel0
+ preset preset_sel1 preset_sel0 hold en fast clk_p clk_n fb lock_win hi lo vdd 0 pll
cload_p clk_p 0 150f
cload_n clk_n 0 150f

* start at the preset control levels, with the ring kicked off balance
.ic v(xpll.vi)={vi_start} v(xpll.vp)={vp_start}
.ic v(xpll.ck_p)={vdd} v(xpll.ck_n)={vdd-0.4}

.options method=trap
* keep only the vectors that the loop bench and make ripple write out, which saves time on a long run
.save v(ref) v(fb) v(xpll.vi) v(xpll.vp) v(xpll.vmid) i(vdd) v(xpll.ck_p) v(xpll.ck_n) v(clk_p) v(clk_n) v(vdd)
.tran {tstep} {tstop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ref) v(fb) v(xpll.vi) v(xpll.vp) v(xpll.vmid) i(vdd)
.endc
.end
