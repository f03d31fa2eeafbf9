* beta-multiplier bias
.subckt bias en fast nbias_vco nbias_band nbias pbias vdd vss

* invert en
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic inverter

* set the core current
* The resistor sits on the pfet side because a pfet diode (about 1.35 V at ss cold)
* over a degenerated nfet leaves no headroom at 1.71 V.
xpa pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pbias diode, 4 units of 10 uA
xpb nbias pbias core_s core_s sky130_fd_pr__pfet_01v8 w=4 l=1 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4, own well
xrs vdd core_s vss sky130_fd_pr__res_high_po w=1.41 l=14.2 $ sets 40 uA at tt
xna pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the nbias diode
xnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nbias diode, 4 units of 10 uA

* kick the core out of its zero state
xsu_p sense en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
xsu_n sense nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA against the pull-up
xsu_k pbias sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick, pulls pbias down from the off state

* clamp the lines while off
xoff_p pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
xoff_n nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
xoff_s sense en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
xoff_r vco_ref en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
xoff_v nbias_vco en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp, discharges 20 pF
xoff_b nbias_band en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp, discharges 20 pF
xoff_br band_ref en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp

* make the ring tail reference
* The shunt takes about 8 uA of the 58 uA, so the diode current rises about 9 % more than
* the core's from -40 to 125 C. A shorter shunt raises the TC.
xpv vco_ref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=6 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 60 uA, 6 units
xnv vco_ref vco_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail reference diode, 50 uA
xrt vco_ref vss vss sky130_fd_pr__res_high_po w=0.35 l=120 $ shunt that sets the tail TC

* filter the tail line
xrf1 vco_ref filter_mid vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 200 kOhm in two folds
xrf2 filter_mid nbias_vco vss sky130_fd_pr__res_high_po w=0.35 l=100
xcf nbias_vco vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=11 m=11 $ 20 pF, pole near 40 kHz
xbypass vco_ref fast nbias_vco vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ filter bypass while fast, wide for 0.85 V source

* make the band line
* The ring's band units sit on this line. A steal in weak inversion on its diode takes
* almost nothing cold and a growing share hot, so the band current falls against the
* tail line's above 25 C, as the low bands need near the cross-coupled pair's latch.
xpband band_ref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4.25 l=1 mult=5 m=5 ad=1.2325 as=1.2325 pd=9.08 ps=9.08 $ 53 uA, the tail reference's current at 25 C
xnband band_ref band_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ band reference diode, a copy of xnv
xsteal band_ref steal_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=80 m=80 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ steal, weak inversion near 0.35 V
xrs_top vco_ref steal_gate vss sky130_fd_pr__res_high_po w=0.35 l=560 $ tap near 0.35 of vco_ref, longer weakens the steal
xrs_bot steal_gate vss vss sky130_fd_pr__res_high_po w=0.35 l=300
xps steal_gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.2 uA into the tap

* filter the band line
xrb1 band_ref band_mid vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 200 kOhm in two folds
xrb2 band_mid nbias_band vss sky130_fd_pr__res_high_po w=0.35 l=100
xcb nbias_band vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=11 m=11 $ 20 pF, as the tail line
xbypass_b band_ref fast nbias_band vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ filter bypass while fast

* add a 3x copy of the reference while fast
xbg_t boost_gate fast pbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch
xbg_o boost_gate fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off clamp
xpbst boost boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=18 m=18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3x xpv
xnbst boost boost vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=3 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3x xnv
xrbst boost vss vss sky130_fd_pr__res_high_po w=0.35 l=120 mult=3 m=3 $ 3x xrt
xbst_s boost fast vco_ref vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ joins the copy while fast
xbst_b boost fast band_ref vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ charges the band line too

* estimate wire loads
cw_en_b en_b vss 2f $ wire, about 5 um
cw_core_s core_s vss 3f $ wire, about 10 um
cw_sense sense vss 2f $ wire, about 5 um
cw_vco_ref vco_ref vss 5f $ wire, about 20 um
cw_filter_mid filter_mid vss 2f $ wire, about 5 um
cw_boost boost vss 4f $ wire, about 15 um
cw_boost_gate boost_gate vss 4f $ wire, about 15 um
cw_band_ref band_ref vss 5f $ wire, about 20 um
cw_band_mid band_mid vss 2f $ wire, about 5 um
cw_steal_gate steal_gate vss 4f $ wire, about 15 um
.ends bias
