* loop filter

.subckt loop_filter vp vi vmid vss
* proportional path
xr vp vmid vss sky130_fd_pr__res_high_po w=1.41 l=20 $ same geometry as the Iref resistor units
xcr vp vss sky130_fd_pr__cap_mim_m3_1 w=22.76 l=22.76 mult=2 m=2 $ 2.1 pF in two 525 um2 plates

* integral path
xci vi vss sky130_fd_pr__cap_mim_m3_1 w=29.57 l=29.57 mult=6 m=6 $ 10.6 pF in six 883 um2 plates
.ends loop_filter
