* agaris top
*
* Wire loads between blocks, 0.2 fF/um of estimated route, 1 fF at least
*
* | net                  | from        | to                            | route um | load fF |
* |----------------------|-------------|-------------------------------|----------|---------|
* | ref                  | pad         | pfd, duty_monitor             | 150      | 30      |
* | fb                   | tspc_div    | pfd, logic                    | 100      | 20      |
* | ck_p, ck_n           | vco         | outbuf                        | 50       | 10      |
* | dv_p, dv_n           | vco         | div2                          | 50       | 10      |
* | q_p, q_n             | div2        | cml2cmos                      | 20       | 4       |
* | d                    | cml2cmos    | tspc_div                      | 20       | 4       |
* | up, upb, dn, dnb     | pfd         | cp_prop, cp_int               | 40       | 8       |
* | vp                   | cp_prop     | loop_filter, vco              | 100      | 20      |
* | vi                   | cp_int      | loop_filter, vco              | 100      | 20      |
* | vmid                 | vmid        | loop_filter, cp_int           | 150      | 30      |
* | vpre_lo, vpre_hi     | vmid        | cp_int                        | 80       | 16      |
* | iref                 | vmid        | cp_prop, cp_int               | 60       | 12      |
* | nbias                | bias        | vmid, ring_reg, div2, cml2cmos, outbuf, duty_monitor | 300 | 60 |
* | pbias                | bias        | spare                         | 20       | 4       |
* | nbias_vco            | bias        | vco                           | 60       | 12      |
* | nbias_band           | bias        | vco                           | 60       | 12      |
* | vdd_ring             | ring_reg    | vco, cml2cmos, tspc_div       | 100      | 20      |
* | clk_p, clk_n         | outbuf      | duty_monitor, pins            | 60       | 12      |
* | lock_win, hi, lo     | pfd, monitor| logic                         | 100      | 20      |
* | hold                 | logic       | pfd                           | 100      | 20      |
* | band, trim, sel, preset, preset_sel, en, fast | logic | blocks  | 100      | 20      |

.subckt pll ref band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 sel1 sel0
+ preset preset_sel1 preset_sel0 hold en fast clk_p clk_n fb lock_win hi lo vdd vss

* bias and references
xbias en fast nbias_vco nbias_band nbias pbias vdd vss bias
xvmid nbias en fast vmid vpre_lo vpre_hi iref vdd_ring vdd vss vmid
xreg en fast nbias vdd_ring vdd vss ring_reg

* oscillator and output
xvco vi vp band3 band2 band1 band0 nbias_vco nbias_band ck_p ck_n dv_p dv_n vdd_ring vss vco
xoutbuf ck_p ck_n clk_p clk_n nbias vdd vss outbuf
xmonitor clk_p clk_n ref hi lo nbias vdd vss duty_monitor

* feedback divider
xdiv2 dv_p dv_n q_p q_n nbias vdd vss div2
xconvert q_p q_n d nbias vdd_ring vdd vss cml2cmos
xcounter d sel1 sel0 fb vdd_ring vss tspc_div

* detector, pumps and filter
xpfd ref fb hold up upb dn dnb lock_win vdd vss pfd
xprop up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 iref vp vdd vss cp_prop
xint up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 iref preset preset_sel1 preset_sel0
+ vmid vpre_lo vpre_hi vi vdd vss cp_int
xfilter vp vi vmid vss loop_filter

* wire loads
cw_ref ref vss 30f
cw_fb fb vss 20f
cw_ck_p ck_p vss 10f
cw_ck_n ck_n vss 10f
cw_dv_p dv_p vss 10f
cw_dv_n dv_n vss 10f
cw_q_p q_p vss 4f
cw_q_n q_n vss 4f
cw_d d vss 4f
cw_up up vss 8f
cw_upb upb vss 8f
cw_dn dn vss 8f
cw_dnb dnb vss 8f
cw_vp vp vss 20f
cw_vi vi vss 20f
cw_vmid vmid vss 30f
cw_vpre_lo vpre_lo vss 16f
cw_vpre_hi vpre_hi vss 16f
cw_iref iref vss 12f
cw_nbias nbias vss 60f
cw_pbias pbias vss 4f
cw_nbias_vco nbias_vco vss 12f
cw_nbias_band nbias_band vss 12f
cw_vdd_ring vdd_ring vss 20f
cw_clk_p clk_p vss 12f
cw_clk_n clk_n vss 12f
cw_lock_win lock_win vss 20f
cw_hi hi vss 20f
cw_lo lo vss 20f
cw_hold hold vss 20f
cw_band3 band3 vss 20f
cw_band2 band2 vss 20f
cw_band1 band1 vss 20f
cw_band0 band0 vss 20f
cw_trim5 trim5 vss 20f
cw_trim4 trim4 vss 20f
cw_trim3 trim3 vss 20f
cw_trim2 trim2 vss 20f
cw_trim1 trim1 vss 20f
cw_trim0 trim0 vss 20f
cw_sel1 sel1 vss 20f
cw_sel0 sel0 vss 20f
cw_preset preset vss 20f
cw_preset_sel1 preset_sel1 vss 20f
cw_preset_sel0 preset_sel0 vss 20f
cw_en en vss 20f
cw_fast fast vss 20f
.ends pll
