* ring and divider supply regulator

.subckt ring_reg en fast nbias vdd_ring vdd vss

* halve vdd for the reference
* The rail is set as a ratio of vdd, so its drop is 13 % of vdd (230 to 250 mV) at every
* process and temperature, and the 1 MHz ripple is taken out by the filter below.
xref_top vdd ref_raw vss sky130_fd_pr__res_high_po w=1.41 l=80 $ 18 kohm, 50 uA, settles the filter cap in 30 ns while fast, wide for matching
xref_bot ref_raw vss vss sky130_fd_pr__res_high_po w=1.41 l=80 $ matched to xref_top

* filter the reference
xref_f1 ref_raw ref_mid1 vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 2 Mohm in four folds
xref_f2 ref_mid1 ref_mid2 vss sky130_fd_pr__res_high_po w=0.35 l=500
xref_f3 ref_mid2 ref_mid3 vss sky130_fd_pr__res_high_po w=0.35 l=500
xref_f4 ref_mid3 ref vss sky130_fd_pr__res_high_po w=0.35 l=500
xref_c ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=2 m=2 $ 3.6 pF, pole near 22 kHz for 30 dB at 1 MHz, small for a fast start
xref_short ref_raw fast ref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shorts the filter while fast, 0.9 V level

* divide the rail for the amplifier
* 15/26 of the rail meets vdd/2 at a rail of 0.867 vdd, 1.48 V at 1.71 V, which leaves the
* pass device its headroom and the ring its top band. The feed-forward cap takes the
* divider's noise gain to one above the loop's crossover.
xfb_top vdd_ring fb vss sky130_fd_pr__res_high_po w=1.41 l=146 $ 33 kohm, 20 uA from the rail, wide for matching
xfb_bot fb vss vss sky130_fd_pr__res_high_po w=1.41 l=199 $ 45 kohm, ratio 15 to 11 with xfb_top
xfb_c vdd_ring fb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF feed-forward

* error amplifier
* nfet pair at the 0.9 V level with a pfet mirror on vdd, so its output, the pass gate,
* follows vdd and the pass device's gate-source voltage keeps still under ripple.
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=10 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 bias units, 100 uA, sets the crossover with the Miller cap
xin_fb mirror fb tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 um, near weak inversion for gm and low flicker
xin_ref pass_gate ref tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xin_fb
xload_d mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror diode, 8 um2 for the rail offset, low Vsg so the pass gate tracks vdd
xload_o pass_gate mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xload_d

* pass device and its compensation
xpass vdd_ring pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 mult=400 m=400 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4 mm, 5.7 mA at ss with 80 mV over saturation, short for a small gate
xcomp_c pass_gate comp_mid sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF Miller cap, splits the gate and rail poles
xcomp_r comp_mid vdd_ring vss sky130_fd_pr__res_high_po w=0.69 l=4 $ nulling resistor, about 2 kohm
xoff pass_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the pass device off while en is low

* decouple the rail
xdecap vdd_ring vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=11 m=11 $ 20 pF, takes the ring's switching current

* estimate wire loads
cw_ref_raw ref_raw vss 2f $ wire, about 10 um
cw_ref_mid1 ref_mid1 vss 2f $ wire, about 10 um
cw_ref_mid2 ref_mid2 vss 2f $ wire, about 10 um
cw_ref_mid3 ref_mid3 vss 2f $ wire, about 10 um
cw_ref ref vss 4f $ wire, about 20 um
cw_fb fb vss 4f $ wire, about 20 um
cw_tail tail vss 2f $ wire, about 10 um
cw_mirror mirror vss 2f $ wire, about 10 um
cw_pass_gate pass_gate vss 10f $ wire, about 50 um along the pass device
cw_comp_mid comp_mid vss 2f $ wire, about 10 um
.ends ring_reg
