noise of the ring's tail lines, filtered and unfiltered
.include ../circuits/bias.sp

vdd vdd 0 {vdd}

* static controls through a driver resistance
ven en_drive 0 {vdd}
ren en_drive en 1k
vfast fast_drive 0 0
rfast fast_drive fast 1k

xbias en fast nbias_vco nbias_band nbias pbias vdd 0 bias

* gates of the ring's tail units and of the nbias consumers
xtail tail nbias_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=31 m=31 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtail tail 0 0.3
xband band nbias_band 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=45 m=45 ad=1.16 as=1.16 pd=8.58 ps=8.58
vband band 0 0.3
xconsumer consumer nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 mult=440 m=440 ad=0.58 as=0.58 pd=4.58 ps=4.58
vconsumer consumer 0 0.5
cw_nbias_vco nbias_vco 0 12f
cw_nbias_band nbias_band 0 12f
cw_nbias nbias 0 60f

* input reference for .noise, only the output density is used
vac_ref ac_ref 0 dc 0 ac 1
rac_ref ac_ref 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tail_v = v(nbias_vco)
echo "nbias_vco_v = $&tail_v"
noise v(nbias_vco) vac_ref dec 10 1k 100meg
setplot previous
wrdata filtered.txt onoise_spectrum
noise v(nbias_band) vac_ref dec 10 1k 100meg
setplot previous
wrdata band.txt onoise_spectrum
noise v(xbias.vco_ref) vac_ref dec 10 1k 100meg
setplot previous
wrdata unfiltered.txt onoise_spectrum
.endc
.end
