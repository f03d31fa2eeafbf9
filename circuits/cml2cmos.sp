* cml to cmos converter

.subckt cml2cmos_half q a y x nbias pb vdd vss restore_wp=0.84 restore_ln=0.15
* ac coupling and self bias
xcc q a sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, passes 90 % of the swing to the gate
xrf y a vss sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kohm, high-pass corner far below 300 MHz

* current-limited inverter
xsource up pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=5 m=5 $ pbias unit, 50 uA
xpull_up y a up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gain stage, sets the trip point with xpull_down
xpull_down y a down vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gain stage, sets the trip point with xpull_up
xsink down nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=5 m=5 $ nbias unit, 50 uA

* restoring inverter
xrestore_n x y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={restore_ln} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min width, light load on y
xrestore_p x y vdd vdd sky130_fd_pr__pfet_01v8 w={restore_wp} l=0.15 ad={0.29*restore_wp} as={0.29*restore_wp} pd={2*restore_wp+0.58} ps={2*restore_wp+0.58} $ 2x for equal edges unless skewed

* estimated wiring
cw_a a vss 2f $ wire, about 5 um
cw_y y vss 2.6f $ wire, about 8 um
cw_up up vss 1.4f $ wire, about 2 um
cw_down down vss 1.4f $ wire, about 2 um
cw_x x vss 2f $ wire, about 5 um
.ends cml2cmos_half

.subckt cml2cmos q_p q_n d nbias vdd vss
* local pfet bias
xpbias_sink pb nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nbias unit, 10 uA
xpbias_diode pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pbias reference unit

* both halves
xhalf_p q_p a_p y_p x_p nbias pb vdd vss cml2cmos_half
* The driving half's restoring inverter trips high and the output driver trips low, so that
* d is low while the ring rests at balance. A symmetric chain rests mid-rail there, and the
* counter's flops then have no DC state. A stronger skew on y_n, whose edges are slow at ss,
* took d's duty down to 26 %.
xhalf_n q_n a_n y_n x_n nbias pb vdd vss cml2cmos_half restore_wp=1.1 restore_ln=0.15

* output driver, d follows q_p
xdrive_n d x_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 16 counter clock gates, as wide as xdrive_p to trip low
xdrive_p d x_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 16 counter clock gates and their wire

* matching load on the unused half
xdummy_n spare x_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same load as xdrive_n
xdummy_p spare x_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same load as xdrive_p

* estimated wiring
cw_pb pb vss 3f $ wire, about 10 um
cw_spare spare vss 1.4f $ wire, about 2 um
.ends cml2cmos
