* three-state phase-frequency detector

.subckt pfd_dff d clk rst rstb q vdd vss
* clock phases
xick1n ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, local clock
xick1p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for rise
xick2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, local clock
xick2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for rise

* master, open while clk is low
xtinn a ckb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
xtinp a ck d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min pass gate
xnmn1 ab a nm_x vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two, reset path
xnmn2 nm_x rstb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two, reset path
xnmp1 ab a vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two, reset path
xnmp2 ab rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two, reset path
ximfn af ab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min keeper
ximfp af ab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min keeper
xtmfn a ck af vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min keeper gate
xtmfp a ckb af vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min keeper gate

* slave, open while clk is high
xtsln s ck ab vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets clock to q
xtslp s ckb ab vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets clock to q
xnsn1 q s vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives output stage, reset path
xnsn2 q rst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives output stage, reset path
xnsp1 q s ns_x vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ drives output stage, reset path
xnsp2 ns_x rst vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ drives output stage, reset path
xisfn sf q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min keeper
xisfp sf q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min keeper
xtsfn s ckb sf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min keeper gate
xtsfp s ck sf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min keeper gate

* estimated wiring
cw_ckb ckb vss 1.6f $ wire, about 3 um
cw_ck ck vss 1.6f $ wire, about 3 um
cw_a a vss 1.6f $ wire, about 3 um
cw_ab ab vss 1.6f $ wire, about 3 um
cw_af af vss 1.6f $ wire, about 3 um
cw_s s vss 1.6f $ wire, about 3 um
cw_sf sf vss 1.6f $ wire, about 3 um
cw_nm_x nm_x vss 1.2f $ wire, about 1 um
cw_ns_x ns_x vss 1.2f $ wire, about 1 um
.ends pfd_dff

.subckt pfd_edge clk rst rstb q vdd vss
* clock phases
xick1n ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, local clock
xick1p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for rise
xick2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, local clock
xick2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for rise

* master, set while clk is low
* Reset pulls the master node low directly and cuts its pull-up, so a short reset pulse clears it whatever the clock phase.
xpu1 pull ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets master, not timing critical
xpu2 a rst pull vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets master, not timing critical
xrn a rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overrides the master keeper
xnmn1 ab a nm_x vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two, reset path
xnmn2 nm_x rstb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two, reset path
xnmp1 ab a vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two, reset path
xnmp2 ab rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two, reset path
ximfn af ab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min keeper
ximfp af ab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min keeper
xtmfn a ck af vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min keeper gate
xtmfp a ckb af vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min keeper gate

* slave, open while clk is high
xtsln s ck ab vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets clock to q
xtslp s ckb ab vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets clock to q
xnsn1 q s vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives output stage, reset path
xnsn2 q rst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives output stage, reset path
xnsp1 q s ns_x vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ drives output stage, reset path
xnsp2 ns_x rst vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ drives output stage, reset path
xisfn sf q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min keeper
xisfp sf q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min keeper
xtsfn s ckb sf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min keeper gate
xtsfp s ck sf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min keeper gate

* estimated wiring
cw_ckb ckb vss 1.6f $ wire, about 3 um
cw_ck ck vss 1.6f $ wire, about 3 um
cw_a a vss 1.6f $ wire, about 3 um
cw_ab ab vss 1.6f $ wire, about 3 um
cw_af af vss 1.6f $ wire, about 3 um
cw_s s vss 1.6f $ wire, about 3 um
cw_sf sf vss 1.6f $ wire, about 3 um
cw_pull pull vss 1.2f $ wire, about 1 um
cw_nm_x nm_x vss 1.2f $ wire, about 1 um
cw_ns_x ns_x vss 1.2f $ wire, about 1 um
.ends pfd_edge

.subckt pfd_out q out outb vdd vss
* restore q
* q is inverted once ahead of the split. A pass gate on q itself, held by the latch, kept q below full swing and
* left up below half supply at ss and -40 C. Here the gate passes a restored level.
xirn restored q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fanout 3 into the split
xirp restored q vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ high trip trims the slow rise of q, strong rise keeps cold pulses short

* split into true and complement
xispn inverted restored vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ fanout 3, set for equal skew on both edges
xispp inverted restored vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ fanout 3, set for equal skew on both edges
xtspn passed vdd restored vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ delay equal to inverter, drives the output stage
xtspp passed vss restored vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ delay equal to inverter, drives the output stage

* align the two phases
xik1n passed inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns edges
xik1p passed inverted vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns edges
xik2n inverted passed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns edges
xik2p inverted passed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, aligns edges

* drive the pump switches
xidtn out passed vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 fF of pump gates and wire
xidtp out passed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 fF of pump gates and wire
xidcn outb inverted vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 fF of pump gates and wire
xidcp outb inverted vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 fF of pump gates and wire

* estimated wiring
cw_restored restored vss 1.6f $ wire, about 3 um
cw_inverted inverted vss 1.6f $ wire, about 3 um
cw_passed passed vss 1.6f $ wire, about 3 um
.ends pfd_out

.subckt pfd_window_delay a y vdd vss
* slow inverter chain
xid0n t1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
xid0p t1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel for delay
xid1n t2 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
xid1p t2 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel for delay
xid2n t3 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
xid2p t3 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel for delay
xid3n t4 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
xid3p t4 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel for delay
xid4n t5 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
xid4p t5 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel for delay
xid5n y t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
xid5p y t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel for delay

* estimated wiring
cw_t1 t1 vss 1.6f $ wire, about 3 um
cw_t2 t2 vss 1.6f $ wire, about 3 um
cw_t3 t3 vss 1.6f $ wire, about 3 um
cw_t4 t4 vss 1.6f $ wire, about 3 um
cw_t5 t5 vss 1.6f $ wire, about 3 um
.ends pfd_window_delay

.subckt pfd ref fb hold up upb dn dnb lock_win vdd vss
* edge flip-flops
xfu ref rst rstb qu vdd vss pfd_edge
xfd fb rst rstb qd vdd vss pfd_edge

* reset after both are set, or on hold
xarn1 rstb qu ar_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sets reset delay
xarn2 ar_n qd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sets reset delay
xarn3 rstb hold vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ hold, static
xarp1 rstb qu ar_p vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ sets reset delay
xarp2 rstb qd ar_p vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ sets reset delay
xarp3 ar_p hold vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ sets reset delay
xirsn rst rstb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both flip-flops
xirsp rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives both flip-flops

* true and complement outputs
xou qu up upb vdd vss pfd_out
xod qd dn dnb vdd vss pfd_out

* lock window
* Each flip-flop samples its own output one window after its own input edge. Both are clocked every cycle, so the flag clears itself once the pulses shrink.
xwr ref ref_window vdd vss pfd_window_delay
xwf fb fb_window vdd vss pfd_window_delay
xihn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, static
xihp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min, static
xlu up ref_window hold holdb up_late vdd vss pfd_dff
xld dn fb_window hold holdb dn_late vdd vss pfd_dff
xnwn1 late_b up_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, once a cycle
xnwn2 late_b dn_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, once a cycle
xnwp1 late_b up_late nw_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min, once a cycle
xnwp2 nw_x dn_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min, once a cycle
xiwn lock_win late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, once a cycle
xiwp lock_win late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min, once a cycle

* estimated wiring
cw_qu qu vss 3f $ wire, about 10 um
cw_qd qd vss 3f $ wire, about 10 um
cw_rst rst vss 3f $ wire, about 10 um
cw_rstb rstb vss 3f $ wire, about 10 um
cw_ref_window ref_window vss 1.6f $ wire, about 3 um
cw_fb_window fb_window vss 1.6f $ wire, about 3 um
cw_holdb holdb vss 1.6f $ wire, about 3 um
cw_up_late up_late vss 1.6f $ wire, about 3 um
cw_dn_late dn_late vss 1.6f $ wire, about 3 um
cw_late_b late_b vss 1.6f $ wire, about 3 um
cw_ar_n ar_n vss 1.2f $ wire, about 1 um
cw_ar_p ar_p vss 1.2f $ wire, about 1 um
cw_nw_x nw_x vss 1.2f $ wire, about 1 um
.ends pfd
