ring oscillator, band 8 at vi = vp = vmid
.include ../circuits/bias.sp
.include ../circuits/vmid.sp
.include ../circuits/vco.sp
.include ../circuits/div2.sp
.include ../circuits/outbuf.sp

vdd vdd 0 {vdd}
vdd_ring supply_ring 0 {vdd}

* bias and mid level
ven en 0 {vdd}
vfast fast 0 0
xbias en fast nbias_vco nbias pbias vdd 0 bias
xvmid nbias en fast vmid vpre_lo vpre_hi iref vdd 0 vmid
cw_nbias_vco nbias_vco 0 12f
cw_nbias nbias 0 60f
cw_vmid vmid 0 30f
cw_vpre_lo vpre_lo 0 16f
cw_vpre_hi vpre_hi 0 16f
cw_iref iref 0 12f

* control inputs at the mid level
vvi vi vmid 0
vvp vp vmid 0
cw_vi vi 0 20f
cw_vp vp 0 20f

* band 8
vband3 band3 0 {vdd}
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0

* ring and its loads
xvco vi vp band3 band2 band1 band0 nbias_vco ck_p ck_n dv_p dv_n supply_ring 0 vco
xoutbuf ck_p ck_n clk_p clk_n nbias vdd 0 outbuf
xdiv2 dv_p dv_n q_p q_n nbias vdd 0 div2
cw_ck_p ck_p 0 10f
cw_ck_n ck_n 0 10f
cw_dv_p dv_p 0 10f
cw_dv_n dv_n 0 10f
cload_p clk_p 0 150f
cload_n clk_n 0 150f
cw_q_p q_p 0 4f
cw_q_n q_n 0 4f

* The ring is kicked off its balanced state, which a symmetric netlist would otherwise hold.
.ic v(ck_p)={vdd} v(ck_n)={vdd-0.4}
.options method=trap
.tran 20p 26n 6n

.control
set num_threads=1
run
let ring = v(ck_p) - v(ck_n)
meas tran edge_first when ring=0 rise=3
meas tran edge_last when ring=0 rise=15
meas tran supply avg i(vdd_ring)
let freq_hz = 12 / (edge_last - edge_first)
let supply_ma = -1000 * supply
echo "freq_hz = $&freq_hz"
echo "supply_ma = $&supply_ma"
.endc
.end
