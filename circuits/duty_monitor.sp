* duty cycle monitor

.subckt duty_monitor clk_p clk_n ref hi lo nbias vdd vss

* clock averaging, 100 ns
xfilter_p clk_p avg_p vss sky130_fd_pr__res_high_po w=0.35 l=99 $ 100 kOhm, ripple under 3 mV
xfilter_n clk_n avg_n vss sky130_fd_pr__res_high_po w=0.35 l=99 $ matched to xfilter_p
xcap_p avg_p vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
xcap_n avg_n vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ matched to xcap_p

* swing replica and threshold taps
* The ladder is one outbuf load element, five in parallel, then one more, so the
* taps sit 0.0909 of the swing apart and centred on the clock common mode.
xladder_top vdd th_hi vss sky130_fd_pr__res_high_po w=0.69 l=10.13 $ outbuf load element
xladder_mid th_hi th_lo vss sky130_fd_pr__res_high_po w=0.69 l=10.13 mult=5 m=5 $ one fifth element, threshold span
xladder_bot th_lo replica vss sky130_fd_pr__res_high_po w=0.69 l=10.13 $ outbuf load element
xreplica replica vdd replica_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outbuf output device scaled 1/44, held on
xreplica_tail replica_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 uA, outbuf tail over 44

* threshold decoupling
* Every comparator input sees the same 1 pF, so the clock edge kicks all four alike
* and the kick cancels between the two sides of each comparator.
xcap_hi th_hi vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, as xcap_p
xcap_lo th_lo vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, as xcap_p

* comparators
xhigh avg_p th_lo avg_n th_hi ref hi vdd vss duty_monitor_comparator
xlow avg_n th_lo avg_p th_hi ref lo vdd vss duty_monitor_comparator

* wire loads
cw_avg_p avg_p vss 11f $ wire, about 50 um
cw_avg_n avg_n vss 11f $ wire, about 50 um
cw_th_hi th_hi vss 11f $ wire, about 50 um
cw_th_lo th_lo vss 11f $ wire, about 50 um
cw_replica replica vss 3f $ wire, about 10 um
cw_replica_tail replica_tail vss 2f $ wire, about 5 um

.ends duty_monitor

* strongarm comparator with two input pairs
* q rises on the clock edge when in_a + in_b exceeds ref_a + ref_b.
.subckt duty_monitor_comparator in_a in_b ref_a ref_b clk q vdd vss

* input pairs
xin_a left in_a tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 um2, 1.1 mV sigma a device
xin_b left in_b tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xin_a
xref_a right ref_a tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xin_a
xref_b right ref_b tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xin_a
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked tail, decides before the taps recover from the kick

* latch
xlatch_nl out_l out_r left vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2 for matching
xlatch_nr out_r out_l right vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xlatch_nl
xlatch_pl out_l out_r vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2 for matching
xlatch_pr out_r out_l vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xlatch_pl

* reset
xpre_ol out_l clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within 1 ns
xpre_or out_r clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within 1 ns
xpre_l left clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears left between decisions
xpre_r right clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears right between decisions

* output inverters
* The latch nodes see only these two equal inverters, because an SR latch on them
* loads them by its own state and gave the comparator over 10 mV of hysteresis.
xinv_ln set out_l vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xinv_lp set out_l vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic
xinv_rn reset out_r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xinv_rp reset out_r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic

* nor sr latch
xq_n1 q reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xq_n2 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xq_p1 q_mid reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 2x width
xq_p2 q qb q_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 2x width
xqb_n1 qb set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xqb_n2 qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xqb_p1 qb_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 2x width
xqb_p2 qb q qb_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 2x width

* wire loads
cw_left left vss 2f $ wire, about 10 um
cw_right right vss 2f $ wire, about 10 um
cw_tail tail vss 2f $ wire, about 10 um
cw_out_l out_l vss 2f $ wire, about 10 um
cw_out_r out_r vss 2f $ wire, about 10 um
cw_set set vss 1f $ wire, about 5 um
cw_reset reset vss 1f $ wire, about 5 um
cw_q_mid q_mid vss 1f $ wire, about 2 um
cw_qb_mid qb_mid vss 1f $ wire, about 2 um
cw_qb qb vss 2f $ wire, about 10 um

.ends duty_monitor_comparator
