* proportional charge pump

.subckt cp_prop up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 iref vp vdd vss
* trim gate lines, iref when the bit is set
xtin0 gate0 trim0 iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xtip0 gate0 trimb0 iref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xoff0 gate0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xivn0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xivp0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xtin1 gate1 trim1 iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xtip1 gate1 trimb1 iref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xoff1 gate1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xivn1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xivp1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xtin2 gate2 trim2 iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xtip2 gate2 trimb2 iref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xoff2 gate2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xivn2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xivp2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xtin3 gate3 trim3 iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xtip3 gate3 trimb3 iref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xoff3 gate3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xivn3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xivp3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xtin4 gate4 trim4 iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xtip4 gate4 trimb4 iref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xoff4 gate4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xivn4 trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xivp4 trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xtin5 gate5 trim5 iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xtip5 gate5 trimb5 iref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xoff5 gate5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xivn5 trimb5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size
xivp5 trimb5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min size

* quarter-scale copy of Ip for the sink
* The reference runs at a quarter of Ip to stay inside the current budget, so its units are drawn four times longer.
xurb nref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 $ quarter of Iu, 8 base units
xur0 nref gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of Iu, 1 unit
xur1 nref gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ quarter of Iu, 2 units
xur2 nref gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 $ quarter of Iu, 4 units
xur3 nref gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 $ quarter of Iu, 8 units
xur4 nref gate4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16 $ quarter of Iu, 16 units
xur5 nref gate5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32 $ quarter of Iu, 32 units
xnd nref nref nsref vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ sets the sink gate line
xnsw nsref vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter replica of the up switch
* Decouple the sink gate line, because the source-switched device kicks it through its gate-source capacitance at every up edge.
xcd nref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, keeps the kick near 1 %

* sink on up, switched at the source
* The sink device is 4.9 times the diode, not 4. The long reference units give less than a quarter of Iu, and the up edges pull the gate line down a little.
xno vp nref nsrc vss sky130_fd_pr__nfet_01v8 w=22 l=0.5 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ 4.9x reference, 0.25 V overdrive at 400 uA
xupsw nsrc up vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 mV drop at 100 uA
xupdm nsrc upb nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half size, cancels switch charge

* source on dn, steered from a standing DAC
xuob steer iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 $ unit w=2 l=1, 8 base units
xuo0 steer gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit w=2 l=1, 1 unit
xuo1 steer gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ unit w=2 l=1, 2 units
xuo2 steer gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 $ unit w=2 l=1, 4 units
xuo3 steer gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 $ unit w=2 l=1, 8 units
xuo4 steer gate4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16 $ unit w=2 l=1, 16 units
xuo5 steer gate5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32 $ unit w=2 l=1, 32 units
xdnsw vp dnb steer vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 45 mV drop at 100 uA
xdndm vp dn vp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half size, cancels switch charge
xidsw dump dn steer vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the dn switch
xdmp dump dump vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ idle level near vmid at 100 uA

* estimated wiring
cw_gate0 gate0 vss 5f $ wire, about 20 um
cw_trimb0 trimb0 vss 1.6f $ wire, about 3 um
cw_gate1 gate1 vss 5f $ wire, about 20 um
cw_trimb1 trimb1 vss 1.6f $ wire, about 3 um
cw_gate2 gate2 vss 5f $ wire, about 20 um
cw_trimb2 trimb2 vss 1.6f $ wire, about 3 um
cw_gate3 gate3 vss 5f $ wire, about 20 um
cw_trimb3 trimb3 vss 1.6f $ wire, about 3 um
cw_gate4 gate4 vss 5f $ wire, about 20 um
cw_trimb4 trimb4 vss 1.6f $ wire, about 3 um
cw_gate5 gate5 vss 5f $ wire, about 20 um
cw_trimb5 trimb5 vss 1.6f $ wire, about 3 um
cw_nref nref vss 5f $ wire, about 20 um
cw_nsref nsref vss 1.6f $ wire, about 3 um
cw_nsrc nsrc vss 2f $ wire, about 5 um
cw_steer steer vss 7f $ wire, about 30 um
cw_dump dump vss 2f $ wire, about 5 um
.ends cp_prop
