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
* Every comparator input sees the same 1 pF, so what latch kick passes the
* preamplifiers lands on all four alike and cancels within each comparator.
xcap_hi th_hi vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, as xcap_p
xcap_lo th_lo vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, as xcap_p

* comparators
xhigh avg_p th_lo avg_n th_hi ref hi nbias vdd vss duty_monitor_comparator
xlow avg_n th_lo avg_p th_hi ref lo nbias vdd vss duty_monitor_comparator

* wire loads
cw_avg_p avg_p vss 11f $ wire, about 50 um
cw_avg_n avg_n vss 11f $ wire, about 50 um
cw_th_hi th_hi vss 11f $ wire, about 50 um
cw_th_lo th_lo vss 11f $ wire, about 50 um
cw_replica replica vss 3f $ wire, about 10 um
cw_replica_tail replica_tail vss 2f $ wire, about 5 um

.ends duty_monitor

* comparator: summing preamplifier and strongarm latch
* q rises on the clock edge when in_a + in_b exceeds ref_a + ref_b.
.subckt duty_monitor_comparator in_a in_b ref_a ref_b clk q nbias vdd vss

* preamplifier, two pairs summed on shared loads
* Each pair has its own tail, so the signal and threshold pairs sit at the same
* common mode and current and weigh their inputs alike.
xamp_a minus in_a tail_a vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 40 um2, 0.6 mV sigma, weak inversion for gm
xamp_ar plus ref_a tail_a vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xamp_a
xamp_b minus in_b tail_b vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xamp_a
xamp_br plus ref_b tail_b vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xamp_a
xtail_a tail_a nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two bias units, 20 uA
xtail_b tail_b nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xtail_a
xload_plus vdd plus vss sky130_fd_pr__res_high_po w=0.69 l=50 $ about 30 kOhm, 0.6 V drop at tt, gain 4.2 to 5.1 over corners
xload_minus vdd minus vss sky130_fd_pr__res_high_po w=0.69 l=50 $ matched to xload_plus

* strongarm latch
xin_p left plus tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 um2, its offset divided by the preamplifier gain
xin_m right minus tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xin_p
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked tail, slow enough to integrate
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
cw_plus plus vss 3f $ wire, about 15 um
cw_minus minus vss 3f $ wire, about 15 um
cw_tail_a tail_a vss 2f $ wire, about 10 um
cw_tail_b tail_b vss 2f $ wire, about 10 um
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
