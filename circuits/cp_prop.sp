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
* Each reference unit is four DAC units in series, so it tracks Iu over process and temperature. A single
* l=4 unit gave 0.85 to 0.9 of a quarter, moving by 8 % between ss_cold and ff_hot.
xurb0 nq1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 $ DAC unit, 1 of 4 in series, 8 base units
xurb1 nq2 iref nq1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 $ DAC unit, 2 of 4 in series, 8 base units
xurb2 nq3 iref nq2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 $ DAC unit, 3 of 4 in series, 8 base units
xurb3 ncas iref nq3 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 $ DAC unit, 4 of 4 in series, 8 base units
xur00 nq1 gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit, 1 of 4 in series, 1 unit
xur01 nq2 gate0 nq1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit, 2 of 4 in series, 1 unit
xur02 nq3 gate0 nq2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit, 3 of 4 in series, 1 unit
xur03 ncas gate0 nq3 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit, 4 of 4 in series, 1 unit
xur10 nq1 gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ DAC unit, 1 of 4 in series, 2 units
xur11 nq2 gate1 nq1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ DAC unit, 2 of 4 in series, 2 units
xur12 nq3 gate1 nq2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ DAC unit, 3 of 4 in series, 2 units
xur13 ncas gate1 nq3 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ DAC unit, 4 of 4 in series, 2 units
xur20 nq1 gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 $ DAC unit, 1 of 4 in series, 4 units
xur21 nq2 gate2 nq1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 $ DAC unit, 2 of 4 in series, 4 units
xur22 nq3 gate2 nq2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 $ DAC unit, 3 of 4 in series, 4 units
xur23 ncas gate2 nq3 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 $ DAC unit, 4 of 4 in series, 4 units
xur30 nq1 gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 $ DAC unit, 1 of 4 in series, 8 units
xur31 nq2 gate3 nq1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 $ DAC unit, 2 of 4 in series, 8 units
xur32 nq3 gate3 nq2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 $ DAC unit, 3 of 4 in series, 8 units
xur33 ncas gate3 nq3 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 $ DAC unit, 4 of 4 in series, 8 units
xur40 nq1 gate4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16 $ DAC unit, 1 of 4 in series, 16 units
xur41 nq2 gate4 nq1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16 $ DAC unit, 2 of 4 in series, 16 units
xur42 nq3 gate4 nq2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16 $ DAC unit, 3 of 4 in series, 16 units
xur43 ncas gate4 nq3 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16 $ DAC unit, 4 of 4 in series, 16 units
xur50 nq1 gate5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32 $ DAC unit, 1 of 4 in series, 32 units
xur51 nq2 gate5 nq1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32 $ DAC unit, 2 of 4 in series, 32 units
xur52 nq3 gate5 nq2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32 $ DAC unit, 3 of 4 in series, 32 units
xur53 ncas gate5 nq3 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32 $ DAC unit, 4 of 4 in series, 32 units
* local switch drivers
* The detector's pulse balance moves with the load on its outputs, so each line drives one small inverter
* instead of the wide steering switches. The dn inverter is half the old switch load, which puts the
* integral pump's zero-error charge back where the first switches had it at ff.
xdrdnbp sdnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ on dn, half the old dump switch and dummy
xdrdnbn sdnb dn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ on dn, half the old dump switch and dummy
xdrdnp sdn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on dnb, as the old dn switch
xdrdnn sdn dnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on dnb, as the old dn switch
xdrupp sup upb vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ on upb, as the old up dummy
xdrupn sup upb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ on upb, as the old up dummy
xdrupbp supb up vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ on up, as the old up switch
xdrupbn supb up vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ on up, as the old up switch

* self-biased cascode mirror for the sink
* The reference current drops I R across xrb, which lifts the cascode gates above the mirror gate.
* The sink's drain then sits at the replica's level, so the sink copies the reference at any vp and code.
* The ratio is 4.6, not 4, because the series units give 0.87 of a quarter of Iu at every corner. The mirror
* and its replica share finger widths and model bins, because the 4.66 um reference against 5.5 um sink
* fingers moved the ratio with temperature.
xrb ncas nref vss sky130_fd_pr__res_high_po w=1.41 l=12.5 $ about 3.2 kohm, 0.29 V at code 63, keeps the series units saturated at 1.71 V
xnrc nref ncas nxr vss sky130_fd_pr__nfet_01v8 w=10.43 l=0.5 nf=2 ad=1.512 as=3.025 pd=11.01 ps=22.01 $ replica of the sink cascode, 1/4.6, fingers in its bin
xnd nxr nref nsref vss sky130_fd_pr__nfet_01v8 w=4.78 l=0.5 nf=2 ad=0.693 as=1.386 pd=5.36 ps=10.72 $ sets the sink gate line, 2.39 um fingers against the sink's 2.44 um, 1/4.6
* Build the switch replica from four devices in series, because a single narrow one dropped 10 % more than
* the up switch and raised the sink by up to 9 % at code 63.
xnsw0 nsref vdd nsw1 vss sky130_fd_pr__nfet_01v8 w=3.48 l=0.15 ad=1.009 as=1.009 pd=7.54 ps=7.54 $ 4.6 times the up switch's resistance, in its bin
xnsw1 nsw1 vdd nsw2 vss sky130_fd_pr__nfet_01v8 w=3.48 l=0.15 ad=1.009 as=1.009 pd=7.54 ps=7.54 $ 4.6 times the up switch's resistance, in its bin
xnsw2 nsw2 vdd nsw3 vss sky130_fd_pr__nfet_01v8 w=3.48 l=0.15 ad=1.009 as=1.009 pd=7.54 ps=7.54 $ 4.6 times the up switch's resistance, in its bin
xnsw3 nsw3 vdd vss vss sky130_fd_pr__nfet_01v8 w=3.48 l=0.15 ad=1.009 as=1.009 pd=7.54 ps=7.54 $ 4.6 times the up switch's resistance, in its bin
* Decouple the sink gate line, because the source-switched device kicks it through its gate-source capacitance at every up edge.
xcd nref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, keeps the kick near 1 %

* sink on up, switched at the source under a cascode
* The cascode also keeps the switched device's channel charge off vp.
xnc vp ncas nx vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=9 ad=7.733 as=7.733 pd=56.23 ps=56.23 $ wide for headroom at vp = vmid - 0.3 V, l=0.5 for output resistance, nine fingers as xno
xno nx nref nsrc vss sky130_fd_pr__nfet_01v8 w=22 l=0.5 nf=9 ad=3.544 as=3.544 pd=27.34 ps=27.34 $ 4.6x reference, 0.25 V overdrive at 400 uA
xupsw nsrc sup vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 mV drop at 100 uA
xupdm nsrc supb nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half size, cancels switch charge

* source on dn, steered from a standing DAC
xuob steer iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 $ unit w=2 l=1, 8 base units
xuo0 steer gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit w=2 l=1, 1 unit
xuo1 steer gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ unit w=2 l=1, 2 units
xuo2 steer gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 $ unit w=2 l=1, 4 units
xuo3 steer gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8 $ unit w=2 l=1, 8 units
xuo4 steer gate4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16 $ unit w=2 l=1, 16 units
xuo5 steer gate5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32 $ unit w=2 l=1, 32 units
xdnsw vp sdnb steer vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ wide, keeps the DAC in saturation at code 63 and vp = vmid + 0.3 V
xdndm vp sdn vp vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ half size, cancels switch charge
xidsw dump sdn steer vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ matches the dn switch
* dump diode in code-switched units
* Each unit carries one Iu at every code, so the dump sits at about 0.92 V like vmid, an nfet level, and the DAC sees the same drain voltage idle and pumping.
xdmb dump dump dsb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ 0.92 V at Iu, 8 base units
xdm0 dump dump ds0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.92 V at Iu, 1 unit
xdm1 dump dump ds1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ 0.92 V at Iu, 2 units
xdm2 dump dump ds2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ 0.92 V at Iu, 4 units
xdm3 dump dump ds3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ 0.92 V at Iu, 8 units
xdm4 dump dump ds4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16 $ 0.92 V at Iu, 16 units
xdm5 dump dump ds5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32 $ 0.92 V at Iu, 32 units
xdsb dsb vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on, 0.5 um a unit
xds0 ds0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um a unit, about 3 mV drop
xds1 ds1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 um a unit, about 3 mV drop
xds2 ds2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 um a unit, about 3 mV drop
xds3 ds3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 um a unit, about 3 mV drop
xds4 ds4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 0.5 um a unit, about 3 mV drop
xds5 ds5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 0.5 um a unit, about 3 mV drop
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
cw_nq1 nq1 vss 1f $ wire, within the series stack
cw_nq2 nq2 vss 1f $ wire, within the series stack
cw_nq nq3 vss 2f $ wire, about 5 um
cw_nsw1 nsw1 vss 1f $ wire, within the series stack
cw_nsw2 nsw2 vss 1f $ wire, within the series stack
cw_nsw3 nsw3 vss 1f $ wire, within the series stack
cw_nsrc nsrc vss 2f $ wire, about 5 um
cw_nx nx vss 2f $ wire, about 5 um
cw_nxr nxr vss 1f $ wire, about 3 um
cw_ncas ncas vss 3f $ wire, about 10 um
cw_steer steer vss 7f $ wire, about 30 um
cw_sdn sdn vss 2f $ wire, about 10 um
cw_sdnb sdnb vss 2f $ wire, about 10 um
cw_sup sup vss 1f $ wire, about 5 um
cw_supb supb vss 1f $ wire, about 5 um
cw_dump dump vss 4f $ wire, about 20 um
cw_dsb dsb vss 1f $ wire, about 3 um
cw_ds0 ds0 vss 1f $ wire, about 3 um
cw_ds1 ds1 vss 1f $ wire, about 3 um
cw_ds2 ds2 vss 1f $ wire, about 3 um
cw_ds3 ds3 vss 1f $ wire, about 3 um
cw_ds4 ds4 vss 1f $ wire, about 3 um
cw_ds5 ds5 vss 1f $ wire, about 3 um
.ends cp_prop
