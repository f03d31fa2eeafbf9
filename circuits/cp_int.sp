* integral charge pump, current steering

.subckt cp_int up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 iref preset preset_sel1 preset_sel0
+ vmid vpre_lo vpre_hi vi vdd vss

* control complements
xti0p trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xti0n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xti1p trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xti1n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xti2p trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xti2n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xti3p trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xti3n trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xti4p trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xti4n trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xti5p trimb5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xti5n trimb5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xpresetbp presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xpresetbn presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xselb0p selb0 preset_sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xselb0n selb0 preset_sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
xselb1p selb1 preset_sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum size
xselb1n selb1 preset_sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size

* code switches
xswbase sbase vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on, same drop as a code switch
xsw0 scode0 trimb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um a unit, about 7 mV drop
xsw1 scode1 trimb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 um a unit, about 7 mV drop
xsw2 scode2 trimb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 um a unit, about 7 mV drop
xsw3 scode3 trimb3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 um a unit, about 7 mV drop
xsw4 scode4 trimb4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 0.5 um a unit, about 7 mV drop
xsw5 scode5 trimb5 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 0.5 um a unit, about 7 mV drop

* source dac, Iu/5 a unit
* A unit of w=1 l=2.7 carries a fifth of the w=2 l=1 pump unit (0.204 at tt, 0.194 at ss, 0.212 at ff).
* The obvious w=0.4 l=1 is below the kit's 0.42 um minimum pfet width, and l=2.5 came out 10 % high.
xubase sp iref sbase vdd sky130_fd_pr__pfet_01v8 w=1 l=2.7 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8 $ 8 base units
xu0 sp iref scode0 vdd sky130_fd_pr__pfet_01v8 w=1 l=2.7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit
xu1 sp iref scode1 vdd sky130_fd_pr__pfet_01v8 w=1 l=2.7 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2 $ 2 units
xu2 sp iref scode2 vdd sky130_fd_pr__pfet_01v8 w=1 l=2.7 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 $ 4 units
xu3 sp iref scode3 vdd sky130_fd_pr__pfet_01v8 w=1 l=2.7 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8 $ 8 units
xu4 sp iref scode4 vdd sky130_fd_pr__pfet_01v8 w=1 l=2.7 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16 $ 16 units
xu5 sp iref scode5 vdd sky130_fd_pr__pfet_01v8 w=1 l=2.7 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32 $ 32 units

* steering
xupon vi upb sp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts 80 uA at code 63 with vi near vmid + 0.4 V
xupidle idle up sp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the up switch
xdnon vi dn sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small for low channel charge
xdnidle idle dnb sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the down switch

* sink
xsink sn ng vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 0.2 V overdrive at 20 uA, 0.4 V at 80 uA
xcng ng vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, integrator of the matching loop

* buffer bias
xbsrc tbn iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pump unit, 5.6 uA
xbndiode tbn tbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for a low tail saturation voltage
xbpsink tbp tbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the diode
xbpdiode tbp tbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ wide for a low tail saturation voltage

* Unity-gain buffer with complementary inputs, so idle follows vi from 0.5 to 1.3 V.
* Its quarter-scale second output integrates the buffer's own load current onto the sink gate.
* The sink therefore settles where idle draws nothing from the buffer, which is where up and
* down match at the actual vi.

* buffer, n input half
xntail tn tbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the diode, 5.6 uA
xnin na vi tn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ weak inversion, input down to 0.7 V
xnfb nb idle tn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matches nin
xnla na na vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 $ load, 0.7 uA a unit
xnlb nb nb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 $ load, 0.7 uA a unit
xnsrc idle na vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 $ full copy to idle
xnfold nc nb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 $ full copy
xncdiode nc nc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 $ mirror input, 0.7 uA a unit
xnsnk idle nc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 $ full copy to idle
xngsrc ng nb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter copies set the matching loop gain
xngfold nd na vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter copy
xnddiode nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror input, one unit
xngsnk ng nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter copy

* buffer, p input half
xptail tp tbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of the diode, 5.6 uA
xpin pa vi tp tp sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ own well at the tail, input up to 0.75 V
xpfb pb idle tp tp sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matches pin
xpla pa pa vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 $ load, 0.7 uA a unit
xplb pb pb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 $ load, 0.7 uA a unit
xpsnk idle pa vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 $ full copy to idle
xpfold pc pb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 $ full copy
xpcdiode pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 $ mirror input, 0.7 uA a unit
xpsrc idle pc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4 $ full copy to idle
xngfoldp pd pa vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter copy
xpddiode pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror input, one unit
xngsrcp ng pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter copy
xngsnkp ng pb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter copy
xcidle idle vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, holds idle through a one-sided pulse

* preset level select
xselmidn psa selb0 vmid vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four in series settle 10.6 pF in 0.3 us
xselmidp psa preset_sel0 vmid vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ helps above 1 V
xsellon psa preset_sel0 vpre_lo vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ same as the others in series
xsellop psa selb0 vpre_lo vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ helps above 1 V
xseluppern psb selb1 psa vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ same as the others in series
xselupperp psb preset_sel1 psa vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ helps above 1 V
xselhin psb preset_sel1 vpre_hi vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ same as the others in series
xselhip psb selb1 vpre_hi vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ helps above 1 V

* preset switch, middle node parked on idle when open
xpreoutn pm preset psb vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ same as the others in series
xpreoutp pm presetb psb vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ helps above 1 V
xprevin vi preset pm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ same as the others in series
xprevip vi presetb pm vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ helps above 1 V
xparkn pm presetb idle vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, carries only leakage
xparkp pm preset idle vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, carries only leakage

* wire loads
cw_sp sp vss 7f $ wire, about 30 um
cw_sn sn vss 5f $ wire, about 20 um
cw_idle idle vss 13f $ wire, about 60 um
cw_ng ng vss 9f $ wire, about 40 um
cw_tbn tbn vss 9f $ wire, about 40 um
cw_tbp tbp vss 7f $ wire, about 30 um
cw_tn tn vss 3f $ wire, about 10 um
cw_tp tp vss 3f $ wire, about 10 um
cw_na na vss 4f $ wire, about 15 um
cw_nb nb vss 5f $ wire, about 20 um
cw_nc nc vss 4f $ wire, about 15 um
cw_nd nd vss 3f $ wire, about 10 um
cw_pa pa vss 5f $ wire, about 20 um
cw_pb pb vss 5f $ wire, about 20 um
cw_pc pc vss 4f $ wire, about 15 um
cw_pd pd vss 3f $ wire, about 10 um
cw_sbase sbase vss 3f $ wire, about 10 um
cw_scode0 scode0 vss 3f $ wire, about 10 um
cw_scode1 scode1 vss 3f $ wire, about 10 um
cw_scode2 scode2 vss 3f $ wire, about 10 um
cw_scode3 scode3 vss 3f $ wire, about 10 um
cw_scode4 scode4 vss 3f $ wire, about 10 um
cw_scode5 scode5 vss 3f $ wire, about 10 um
cw_trimb0 trimb0 vss 4f $ wire, about 15 um
cw_trimb1 trimb1 vss 4f $ wire, about 15 um
cw_trimb2 trimb2 vss 4f $ wire, about 15 um
cw_trimb3 trimb3 vss 4f $ wire, about 15 um
cw_trimb4 trimb4 vss 4f $ wire, about 15 um
cw_trimb5 trimb5 vss 4f $ wire, about 15 um
cw_presetb presetb vss 9f $ wire, about 40 um
cw_selb0 selb0 vss 7f $ wire, about 30 um
cw_selb1 selb1 vss 7f $ wire, about 30 um
cw_psa psa vss 5f $ wire, about 20 um
cw_psb psb vss 5f $ wire, about 20 um
cw_pm pm vss 4f $ wire, about 15 um

.ends cp_int
