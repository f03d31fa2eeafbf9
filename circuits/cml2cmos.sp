* cml to cmos converter

.subckt cml2cmos q_p q_n d nbias vdd vss
* input pair at the cml level
* The pair's current is set by the tail alone, so it does not depend on how the nfet
* and pfet thresholds add up against the supply (a self-biased inverter there stacked
* both and carried an eighth of its tt current at ss and -40 C).
xin_p load_p q_p tail vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ narrow, so its gate drop keeps the pair out of deep triode under the pfet diodes at ss and -40 C
xin_n load_n q_n tail vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ narrow, so its gate drop keeps the pair out of deep triode under the pfet diodes at ss and -40 C
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 $ nbias unit, 80 uA

* diode loads
xload_p load_p load_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide and short, a small drop above threshold leaves the pair its headroom
xload_n load_n load_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide and short, a small drop above threshold leaves the pair its headroom

* mirrors to a rail-to-rail output
xsource y load_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with xload_p
xturn_p turn load_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with xload_n
xturn_n turn turn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for xsink
* The sink mirrors 1.25 times the source's share, so that y rests below the restoring
* inverter's trip point, and d rests low, while the ring rests at balance. The counter's
* flops then have a DC state at the loop's operating point. A ratio of 1.5 took d's duty
* down to 38 % at 1.4 GHz, ss and -40 C.
xsink y turn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 1.25x xturn_n, y rests at 0.5 to 0.7 V at balance

* restoring inverter
xrestore_n x y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as wide as xrestore_p, trips low in y's swing
xrestore_p x y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to xrestore_n, x rises on the fast falling edge of y

* output driver, d follows q_p
xdrive_n d x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 16 counter clock gates
xdrive_p d x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 16 counter clock gates and their wire

* estimated wiring
cw_tail tail vss 2f $ wire, about 5 um
cw_load_p load_p vss 1.4f $ wire, about 2 um
cw_load_n load_n vss 2f $ wire, about 5 um
cw_turn turn vss 1.4f $ wire, about 2 um
cw_y y vss 2.6f $ wire, about 8 um
cw_x x vss 2f $ wire, about 5 um
.ends cml2cmos
