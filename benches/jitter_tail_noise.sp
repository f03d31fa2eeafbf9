ring stage tail noise, referred to vi and to the tail line with the outputs held
.include ../circuits/vco.sp

* lock point and levels from the kick run
.param band=8 offset=0 tail=0.75 level=0.9
.param in_high=1.8 in_low=1.2 out_high=1.75 out_low=1.15

vdd vdd 0 {vdd}
vtail nbias_vco 0 dc {tail} ac 0
vvi vi 0 dc {level + offset} ac 0
vvp vp 0 {level}

* band tails, on while the band bit is low
vband_b3 band_b3 0 {vdd*(1 - floor(band/8))}
vband_b2 band_b2 0 {vdd*(1 - floor(band/4) + 2*floor(band/8))}
vband_b1 band_b1 0 {vdd*(1 - floor(band/2) + 2*floor(band/4))}
vband_b0 band_b0 0 {vdd*(1 - band + 2*floor(band/2))}

* one stage with its input pair pulling out_n
vin_p in_p 0 {in_high}
vin_n in_n 0 {in_low}
* The band units take the tail line's level, a few mV from nbias_band.
xstage in_p in_n out_p out_n vi vp band_b3 band_b2 band_b1 band_b0 nbias_vco nbias_vco vdd 0 vco_stage

* outputs held; each holding current is read as a voltage of 1 V/A
vhold_p out_p 0 {out_low}
vhold_n out_n 0 {out_high}
hprobe_p probe_p 0 vhold_p 1
hprobe_n probe_n 0 vhold_n 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* read the held levels
op
let high = v(in_p)
let low = v(in_n)
set in_high = "$&high"
set in_low = "$&low"

* With out_p low the cross pair pulls out_p while the input pair pulls out_n, so the
* probes' difference is the steering of current between the two tails.
alter vvi acmag = 1
noise v(probe_p, probe_n) vvi dec 10 1k 100meg
setplot previous
wrdata steer.txt inoise_spectrum

* With the inputs swapped both pairs pull out_p, so the difference is the stage's whole
* tail current.
alter vin_p dc = $in_low
alter vin_n dc = $in_high
alter vvi acmag = 0
alter vtail acmag = 1
noise v(probe_p, probe_n) vtail dec 10 1k 100meg
setplot previous
wrdata common.txt inoise_spectrum
.endc
.end
