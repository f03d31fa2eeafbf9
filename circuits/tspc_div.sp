* tspc divide-by-6/7/8

.subckt tspc_div_flop d ck q vdd vss
* input stage, open while ck is low
xin_p in_mid d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two
xin_ck x ck in_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two
xin_n x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min

* precharge stage, evaluates on ck rising
xpre_p y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a 700 MHz cycle
xeval_x y x eval_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall of y sets the hold margin
xeval_ck eval_mid ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall of y sets the hold margin

* output stage, holds while ck is low
xout_p qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock to output
xout_ck qb ck out_mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ kept weaker than xeval to limit the qb dip
xout_y out_mid y vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ kept weaker than xeval to limit the qb dip

* static output, low trip point
xq_n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ strong pull-down rides out a short dip on qb
xq_p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak pull-up rides out a short dip on qb

* estimated wiring
cw_in_mid in_mid vss 1.4f $ wire, about 2 um
cw_x x vss 1.4f $ wire, about 2 um
cw_y y vss 1.4f $ wire, about 2 um
cw_eval_mid eval_mid vss 1.4f $ wire, about 2 um
cw_qb qb vss 1.4f $ wire, about 2 um
cw_out_mid out_mid vss 1.4f $ wire, about 2 um
.ends tspc_div_flop

.subckt tspc_div_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
.ends tspc_div_inv

.subckt tspc_div_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, speed not needed
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, speed not needed
cw_mid mid vss 1.2f $ wire, about 1 um
.ends tspc_div_nor2

* y = not((a + b) & (c + e))
.subckt tspc_div_oai22 a b c e y vdd vss
xna y a low vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two
xnb y b low vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two
xnc low c vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two
xne low e vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two
xpa high_ab a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of two
xpb y b high_ab vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of two
xpc high_ce c vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of two
xpe y e high_ce vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of two
cw_low low vss 1.2f $ wire, about 1 um
cw_high_ab high_ab vss 1.2f $ wire, about 1 um
cw_high_ce high_ce vss 1.2f $ wire, about 1 um
.ends tspc_div_oai22

* y = not(a & b + c)
.subckt tspc_div_aoi21 a b c y vdd vss
xna y a low vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two
xnb low b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xpa high a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of two
xpb high b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of two
xpc y c high vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of two
cw_low low vss 1.2f $ wire, about 1 um
cw_high high vss 1.2f $ wire, about 1 um
.ends tspc_div_aoi21

.subckt tspc_div d sel1 sel0 fb vdd vss
* decode the count, sel = 3 counts 8
xsix sel1 sel0 six vdd vss tspc_div_nor2

* twisted-ring feedback from q3 (6), q3 and q4 (7) or q4 (8)
xnext1 q3 sel1 q4 six d1 vdd vss tspc_div_oai22
xflop1 d1 d q1 vdd vss tspc_div_flop

xflop2 q1 d q2 vdd vss tspc_div_flop

* q1 & q3 forces a one into stage 3, which breaks every lock-up cycle within 5 clocks
xfix q1 q3 q2 d3b vdd vss tspc_div_aoi21
xfix_inv d3b d3 vdd vss tspc_div_inv
xflop3 d3 d q3 vdd vss tspc_div_flop

xflop4 q3 d q4 vdd vss tspc_div_flop

* output buffer
xbuf1 q4 fbb vdd vss tspc_div_inv
xbuf2_n fb fbb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the pfd input and 50 um
xbuf2_p fb fbb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the pfd input and 50 um

* estimated wiring
cw_six six vss 3f $ wire, about 10 um
cw_d1 d1 vss 1.6f $ wire, about 3 um
cw_q1 q1 vss 2.6f $ wire, about 8 um
cw_q2 q2 vss 2.6f $ wire, about 8 um
cw_d3b d3b vss 1.4f $ wire, about 2 um
cw_d3 d3 vss 1.6f $ wire, about 3 um
cw_q3 q3 vss 3.4f $ wire, about 12 um
cw_q4 q4 vss 3.4f $ wire, about 12 um
cw_fbb fbb vss 1.4f $ wire, about 2 um
.ends tspc_div
