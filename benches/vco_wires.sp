* ring wire loads

* Place the ring as instance xvco with its vss on ground. A stage output is a port
* of vco_stage and has no node inside the instance, so its load goes on the net it
* drives: ring1 inside the ring, and the deck's dv and ck nets for stages 2 and 3.

* stage 1
cw_s1_out_p xvco.ring1_p 0 7f $ wire, about 30 um
cw_s1_out_n xvco.ring1_n 0 7f $ wire, about 30 um
cw_s1_tail_in xvco.xstage1.tail_in 0 3f $ wire, about 10 um
cw_s1_tail_cross xvco.xstage1.tail_cross 0 3f $ wire, about 10 um
cw_s1_ctl_si xvco.xstage1.ctl_si 0 2f $ wire, about 5 um
cw_s1_ctl_sp xvco.xstage1.ctl_sp 0 2f $ wire, about 5 um
cw_s1_band_u0 xvco.xstage1.band_u0 0 1.4f $ wire, about 2 um
cw_s1_band_u1 xvco.xstage1.band_u1 0 1.4f $ wire, about 2 um
cw_s1_band_u2 xvco.xstage1.band_u2 0 1.8f $ wire, about 4 um
cw_s1_band_u3 xvco.xstage1.band_u3 0 2.2f $ wire, about 6 um

* stage 2
cw_s2_out_p dv_p 0 7f $ wire, about 30 um
cw_s2_out_n dv_n 0 7f $ wire, about 30 um
cw_s2_tail_in xvco.xstage2.tail_in 0 3f $ wire, about 10 um
cw_s2_tail_cross xvco.xstage2.tail_cross 0 3f $ wire, about 10 um
cw_s2_ctl_si xvco.xstage2.ctl_si 0 2f $ wire, about 5 um
cw_s2_ctl_sp xvco.xstage2.ctl_sp 0 2f $ wire, about 5 um
cw_s2_band_u0 xvco.xstage2.band_u0 0 1.4f $ wire, about 2 um
cw_s2_band_u1 xvco.xstage2.band_u1 0 1.4f $ wire, about 2 um
cw_s2_band_u2 xvco.xstage2.band_u2 0 1.8f $ wire, about 4 um
cw_s2_band_u3 xvco.xstage2.band_u3 0 2.2f $ wire, about 6 um

* stage 3
cw_s3_out_p ck_p 0 7f $ wire, about 30 um
cw_s3_out_n ck_n 0 7f $ wire, about 30 um
cw_s3_tail_in xvco.xstage3.tail_in 0 3f $ wire, about 10 um
cw_s3_tail_cross xvco.xstage3.tail_cross 0 3f $ wire, about 10 um
cw_s3_ctl_si xvco.xstage3.ctl_si 0 2f $ wire, about 5 um
cw_s3_ctl_sp xvco.xstage3.ctl_sp 0 2f $ wire, about 5 um
cw_s3_band_u0 xvco.xstage3.band_u0 0 1.4f $ wire, about 2 um
cw_s3_band_u1 xvco.xstage3.band_u1 0 1.4f $ wire, about 2 um
cw_s3_band_u2 xvco.xstage3.band_u2 0 1.8f $ wire, about 4 um
cw_s3_band_u3 xvco.xstage3.band_u3 0 2.2f $ wire, about 6 um

* ring level
cw_ring1_p xvco.ring1_p 0 11f $ wire, about 50 um to the dummy, as to div2
cw_ring1_n xvco.ring1_n 0 11f $ wire, about 50 um to the dummy, as to div2
cw_dummy_tail xvco.dummy_tail 0 1.6f $ wire, about 3 um
cw_band_b0 xvco.band_b0 0 5f $ wire, about 20 um
cw_band_b1 xvco.band_b1 0 5f $ wire, about 20 um
cw_band_b2 xvco.band_b2 0 5f $ wire, about 20 um
cw_band_b3 xvco.band_b3 0 5f $ wire, about 20 um
