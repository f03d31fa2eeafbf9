* cml divide-by-two

.subckt div2_latch ck ckb d_p d_n o_p o_n nbias vdd vss
* loads
* Cold at the top bands the ring swings only about 0.14 V at its tap. The latch's own rate
* then sets whether it follows the ring or runs on its own, so the loads are twice the
* resistance at half the current, which keeps the swing and brings that rate down.
xrl_p vdd o_p vss sky130_fd_pr__res_high_po w=0.69 l=3 $ about 2.4 kohm, 0.4 V swing at 0.16 mA
xrl_n vdd o_n vss sky130_fd_pr__res_high_po w=0.69 l=3 $ about 2.4 kohm, 0.4 V swing at 0.16 mA

* sense pair, on while ck is high
xsense_p o_n d_p track vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a twentieth of the hold pair, so a small clock near its crossing cannot race the data through
xsense_n o_p d_n track vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a twentieth of the hold pair, so a small clock near its crossing cannot race the data through

* hold pair, on while ck is low
* At 20 times the sense pair the latch stays bistable with the clock at balance and changes
* state only when the clock steers the tail. It then divides a sine of 0.05 V differential
* amplitude from 1.0 to 1.4 GHz at ss and -40 C (0.07 V at 0.7 GHz), a third of the ring's least swing.
xhold_p o_n o_p hold vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20x the sense pair, holds while the clock sits near its crossing
xhold_n o_p o_n hold vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20x the sense pair, holds while the clock sits near its crossing

* clock pair and tail
xclock_p track ck tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair size agreed with the ring
xclock_n hold ckb tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair size agreed with the ring
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16 $ nbias unit, 160 uA

* estimated wiring
cw_o_p o_p vss 3f $ wire, about 10 um
cw_o_n o_n vss 3f $ wire, about 10 um
cw_track track vss 1.6f $ wire, about 3 um
cw_hold hold vss 1.6f $ wire, about 3 um
cw_tail tail vss 2f $ wire, about 5 um
.ends div2_latch

.subckt div2 dv_p dv_n q_p q_n nbias vdd vss
* master tracks the inverted output while dv_p is high
xmaster dv_p dv_n q_n q_p m_p m_n nbias vdd vss div2_latch

* slave tracks the master while dv_n is high
xslave dv_n dv_p m_p m_n q_p q_n nbias vdd vss div2_latch

* estimated wiring, unequal so that a noiseless run leaves the balanced state
cw_m_p m_p vss 4f $ wire, about 15 um
cw_m_n m_n vss 5f $ wire, about 20 um
.ends div2
