* cml to cmos converter

.subckt cml2cmos q_p q_n d nbias vdd_ring vdd vss
* input pair on div2's supply
* The gates sit 0.2 V below vdd, where div2's outputs cross, so the diode loads hang from vdd
* as well. From the ring's rail, 0.2 V lower, they would leave the pair in triode at -40 C.
* The pair takes its current from the tail alone, so no stack of an nfet and a pfet threshold
* has to fit under the supply.
xin_p load_p q_p tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switches fully on div2's 0.4 V swing, light load on div2
xin_n load_n q_n tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switches fully on div2's 0.4 V swing, light load on div2
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 $ nbias unit, 80 uA, y slews past 1.4 GHz input at ss and -40 C

* diode loads
xload_p load_p load_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, a drop near threshold keeps the pair saturated at the crossing
xload_n load_n load_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, a drop near threshold keeps the pair saturated at the crossing

* mirrors to y
xsource y load_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with xload_p
xturn_p turn load_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with xload_n
xturn_n turn turn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for xsink
* The sink mirrors 1.25 times the source's share, so y rests low, and d with it, while the
* ring rests at balance. The counter's flops then have a DC state at the loop's operating point.
xsink y turn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 1.25x xturn_n

* restoring inverter and output driver on the rail
xrestore_n x y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half of xrestore_p
xrestore_p x y vdd_ring vdd_ring sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ trips near mid-rail, so y's rise from ground and fall from vdd take equal time
xdrive_n d x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 16 counter clock gates
xdrive_p d x vdd_ring vdd_ring sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 16 counter clock gates and their wire

* estimated wiring
cw_tail tail vss 2f $ wire, about 5 um
cw_load_p load_p vss 1.4f $ wire, about 2 um
cw_load_n load_n vss 2f $ wire, about 5 um
cw_turn turn vss 1.4f $ wire, about 2 um
cw_y y vss 2.6f $ wire, about 8 um
cw_x x vss 2f $ wire, about 5 um
.ends cml2cmos
