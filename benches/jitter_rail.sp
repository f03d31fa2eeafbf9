ring rail from a rippled vdd through its regulator, and the rail's own noise
.include ../circuits/bias.sp
.include ../circuits/ring_reg.sp

* The ring and the divider chain draw a nearly fixed current, so they load the rail as a
* sink of their mean current at the lock point.
.param load=3.9m ripple_frequency=1meg
.csparam ripple_frequency={ripple_frequency}

* supply with the ripple, bias and regulator both on it
vdd vdd 0 dc {vdd} ac 1
ven en 0 {vdd}
vfast fast 0 0
xbias en fast nbias_vco nbias_band nbias pbias vdd 0 bias
xreg en fast nbias vdd_ring vdd 0 ring_reg
iload vdd_ring 0 {load}
cw_nbias nbias 0 60f
cw_nbias_vco nbias_vco 0 12f
cw_nbias_band nbias_band 0 12f
cw_vdd_ring vdd_ring 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "rail_v = $&v(vdd_ring)"

* transfer at the ripple's frequency
ac lin 1 $&ripple_frequency $&ripple_frequency
let rail_re = real(v(vdd_ring))
let rail_im = imag(v(vdd_ring))
echo "rail_re = $&rail_re"
echo "rail_im = $&rail_im"

* the rail's noise over the jitter band
noise v(vdd_ring) vdd dec 10 5k 40meg
setplot noise1
wrdata rail.txt onoise_spectrum
.endc
.end
