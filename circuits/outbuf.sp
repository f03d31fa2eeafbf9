* cml output buffer

.subckt outbuf ck_p ck_n clk_p clk_n nbias vdd vss

* input stage, 0.6 mA
xin_p mid_n ck_p tail1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 mult=2 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3.6 um2 a side for 2.5 mV offset sigma
xin_n mid_p ck_n tail1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 mult=2 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xin_p
xtail1 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=60 m=60 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 60 bias units, 0.6 mA
xload1_p vdd mid_p vss sky130_fd_pr__res_high_po w=0.69 l=10.13 mult=7 m=7 $ 7 output load elements, 0.76 kOhm for 0.45 V
xload1_n vdd mid_n vss sky130_fd_pr__res_high_po w=0.69 l=10.13 mult=7 m=7 $ matched to xload1_p

* output stage, 2.2 mA
xout_p clk_n mid_p tail2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=8 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ switches fully on 0.45 V
xout_n clk_p mid_n tail2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=8 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to xout_p
xtail2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=220 m=220 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 220 bias units, 2.2 mA
xload2_p vdd clk_p vss sky130_fd_pr__res_high_po w=0.69 l=10.13 mult=20 m=20 $ 20 elements, 265 Ohm for 0.58 V, replicated in duty_monitor
xload2_n vdd clk_n vss sky130_fd_pr__res_high_po w=0.69 l=10.13 mult=20 m=20 $ matched to xload2_p

* wire loads
cw_mid_p mid_p vss 5f $ wire, about 20 um
cw_mid_n mid_n vss 5f $ wire, about 20 um
cw_tail1 tail1 vss 3f $ wire, about 10 um
cw_tail2 tail2 vss 5f $ wire, about 20 um

.ends outbuf
