ring stage noise at bias points along the cycle
.include ../circuits/vco.sp

* lock point; the tail line and the control inputs are held at the levels of the kick run
.param band=8 offset=0 tail=0.75 level=0.9

vdd vdd 0 {vdd}
vtail nbias_vco 0 {tail}
vvi vi 0 {level + offset}
vvp vp 0 {level}

* band tails, on while the band bit is low
vband_b3 band_b3 0 {vdd*(1 - floor(band/8))}
vband_b2 band_b2 0 {vdd*(1 - floor(band/4) + 2*floor(band/8))}
vband_b1 band_b1 0 {vdd*(1 - floor(band/2) + 2*floor(band/4))}
vband_b0 band_b0 0 {vdd*(1 - band + 2*floor(band/2))}

* one stage frozen at a point of its cycle, driving the next stage
vin_p in_p 0 1.5
vin_n in_n 0 1.5
* The band units take the tail line's level, a few mV from nbias_band.
xstage in_p in_n out_p out_n vi vp band_b3 band_b2 band_b1 band_b0 nbias_vco nbias_vco vdd 0 vco_stage
xnext out_p out_n next_p next_n vi vp band_b3 band_b2 band_b1 band_b0 nbias_vco nbias_vco vdd 0 vco_stage
cw_out_p out_p 0 10f
cw_out_n out_n 0 10f
cw_next_p next_p 0 10f
cw_next_n next_n 0 10f

* reference for .noise, in the kick run's sense: into out_p, out of out_n
iref_noise out_n out_p dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Values that must outlive an analysis's plot are kept in the const plot or in shell variables.
op
let tail_node = v(nbias_vco)
set tail_level = "$&tail_node"
set tail_high = "$&tail_node + 1m"
setplot const
compose inputs_p values 1.5 1.2
compose inputs_n values 1.2 1.5
let index = 0
while index < length(inputs_p)
  setplot const
  let level_p = inputs_p[index]
  let level_n = inputs_n[index]
  set point = "$&index"
  alter vin_p dc = $&level_p
  alter vin_n dc = $&level_n
  op
  let output = v(out_p) - v(out_n)
  set output = "$&output"
  echo "output_$point = $output"

  * step the tail line, then the reference current, for the tail's signed gain
  alter vtail dc = $tail_high
  op
  let tail_output = v(out_p) - v(out_n)
  set tail_output = "$&tail_output"
  alter vtail dc = $tail_level
  alter iref_noise dc = 1u
  op
  let tail_gain = 1e-6 * (($tail_output) - ($output)) / (1m * (v(out_p) - v(out_n) - ($output)))
  echo "tail_gain_$point = $&tail_gain"
  alter iref_noise dc = 0

  noise v(out_p, out_n) iref_noise dec 10 1k 10g
  setplot previous
  wrdata point_{$point}.txt inoise_spectrum
  setplot const
  let index = index + 1
end
.endc
.end
