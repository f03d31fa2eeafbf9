* ring and divider supply regulator
*
* ring_reg_core holds every device. Its divider tap (fb) and the amplifier's feedback input
* (fb_amp) are separate ports, so that the regulator bench can break the loop between them;
* ring_reg, the block that the design instantiates, joins them with a wire.

.subckt ring_reg_core en fast nbias vdd_ring fb fb_amp vdd vss

* halve vdd for the reference
* The rail is set as a ratio of vdd, so its drop is 11 % of vdd (190 to 210 mV) at every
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
* 9/16 of the rail meets vdd/2 at a rail of 0.889 vdd, 1.52 V at 1.71 V, which leaves the
* pass device its headroom and the ring its top band. The feed-forward cap takes the
* divider's noise gain to one above the loop's crossover.
xfb_top vdd_ring fb vss sky130_fd_pr__res_high_po w=1.41 l=151 $ 34 kohm, 20 uA from the rail, wide for matching
xfb_bot fb vss vss sky130_fd_pr__res_high_po w=1.41 l=194 $ 44 kohm, ratio 9 to 7 with xfb_top
xfb_c vdd_ring fb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF feed-forward, also the phase lead at the highest load

* error amplifier
* nfet pair at the 0.9 V level with a pfet mirror on vdd, so its output, the pass gate,
* follows vdd and the pass device's gate-source voltage keeps still under ripple.
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1.5 uA, keeps the amplifier alive with the pass device off
xin_fb mirror fb_amp tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 um, near weak inversion for gm and low flicker
xin_ref pass_gate ref tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xin_fb
xload_d mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror diode, 8 um2 for the rail offset, low Vsg so the pass gate tracks vdd
xload_o pass_gate mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xload_d

* scale the tail with the load
* The pass device's gm, and with it the rail pole, falls about 30 times from 4.3 to 0.1 mA, so
* a fixed tail that is fast enough for the rejection rings at light load. The tail follows a
* replica of the pass device instead, and a soft limit holds it near 100 to 170 uA over the
* operating range. The cascode sets the replica's drain one pfet drop above sense_g, which is
* one drop below the rail, so the replica sees the pass device's own drain-source voltage.
xlim_n lim_g nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit, 10 uA
xlim_d lim_g lim_g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ limit diode on vdd, so the limit follows the ripple
xlim sense_s lim_g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 mult=5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ soft limit, 7 to 12 uA from 1.8 to 4.3 mA
xsense sense_d pass_gate sense_s vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 mult=3 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 3 of the pass device's 400 fingers
xsense_c sense sense_g sense_d vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, 4 times xsense_gd for its 1 to 12 uA
xsense_gd sense_g sense_g vdd_ring vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one drop below the rail
xsense_gs sense_g nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3.4 uA through xsense_gd
xsense_n sense sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica current diode
xtail_a tail sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=16 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 times the replica, 16 uA at 0.1 mA

* boost the start
* While fast is high, ten bias units join the tail so that the pass gate slews down inside
* the bias start, and thirty load the rail so that the loop keeps its margin while the ring's
* tails come up from no load. The weak pull-down takes about 40 ns to turn both off when fast
* falls, so the rail moves by only about 5 mV as they leave.
xfast_n fast_b fast vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
xfast_p fast_b fast vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic inverter
xboost_on nbias fast boost_g vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ joins nbias while fast
xboost_off boost_g fast_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down, turns the boost and the bleeder off slowly
xboost tail boost_g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=10 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 uA, rail up in about 200 ns at ss_cold, ahead of vmid
xbleed vdd_ring boost_g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=30 m=30 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.3 mA while fast only, over 50 degrees at no ring load

* pass device and its compensation
xpass vdd_ring pass_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 mult=400 m=400 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4 mm, 4.3 mA at ss with 55 mV over saturation, short for a small gate
xcomp_c pass_gate comp_mid sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=3 m=3 $ 2.4 pF Miller cap, splits the gate and rail poles
xcomp_r comp_mid vdd_ring vss sky130_fd_pr__res_high_po w=0.69 l=1 $ nulling resistor, about 1 kohm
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
cw_lim_g lim_g vss 2f $ wire, about 10 um
cw_sense_s sense_s vss 2f $ wire, about 10 um
cw_sense_d sense_d vss 2f $ wire, about 10 um
cw_sense_g sense_g vss 2f $ wire, about 10 um
cw_sense sense vss 4f $ wire, about 20 um
cw_fast_b fast_b vss 2f $ wire, about 10 um
cw_boost_g boost_g vss 6f $ wire, about 30 um along the bleeder
.ends ring_reg_core

.subckt ring_reg en fast nbias vdd_ring vdd vss
xcore en fast nbias vdd_ring fb fb vdd vss ring_reg_core $ the divider tap drives the amplifier's input
.ends ring_reg
