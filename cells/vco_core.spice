* VCO core

.subckt vco_core vdd_vco vss p n vctrl vtrim en band4 band3 band2 band1 band0

* current-reuse pair
* MP is kept narrow because its gate capacitance follows the swing and the tank's DC level, so a
* wide MP turns the rail and MN's gate into tuning ports. The fixed MIM takes the capacitance it gave up.
Xpmos p n vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 nf=36 ad=26.1 as=27.55 pd=190.4 ps=201 $ narrow, small rail push
Xnmos n gate vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ short, starts the tank at trim code 0 beside the narrow MP

* couple MN gate to p, bias it from vtrim
Xcouple p gate sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF, over 20x Cgs of MN
Xbias vtrim gate vss sky130_fd_pr__res_high_po_0p35 l=8.6 $ 8 kOhm, 14x Rp, 13 ns with the coupling cap

* fixed tank capacitance
Xfixed p n sky130_fd_pr__cap_mim_m3_1 w=12.85 l=12.85 $ 0.34 pF, locks near mid code at every corner

* varactor well tap at 3/8 of the rail, 7 uA, off in standby
Xtap_top vdd_vco tap_low vss sky130_fd_pr__res_xhigh_po_0p35 l=13.75
Xtap_bottom tap_low tap_foot vss sky130_fd_pr__res_xhigh_po_0p35 l=8.25
Xtap_switch tap_foot en vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.2 kOhm against 54 kOhm

* Each varactor slice sees VCTRL against its own well, which is ac-coupled to the tank and biased
* from vss, the tap or the rail. Under the tank's swing one hvt slice's capacitance slope is a bell
* about 0.4 V wide that moves only about 0.15 V between ss_hot and ff_cold. The hvt width is therefore
* split between the tap and the rail, whose bells overlap, and one small lvt slice on vss props up the
* window's low end, so the slope stays near flat over the lock points' VCTRL at every corner.
* Slices of about 5 um keep the well resistance, and with it the hot step's loss, low.
* The lvt slice sits only on a well at vss. An lvt slice whose well is near VCTRL works in the
* model's lossy transition region, where the transient at ff_cold stopped on the model's cosh out of range.

* varactor slices on p
Xvaractor_p1 vctrl well_p1 vss sky130_fd_pr__cap_var_lvt w=3.59 l=0.5
Xwell_couple_p1 p well_p1 sky130_fd_pr__cap_mim_m3_1 w=5.78 l=5.78 $ 70 fF
Xwell_bias_p1 well_p1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ 40 kOhm, 70x Rp
Xvaractor_p2 vctrl well_p2 vss sky130_fd_pr__cap_var_hvt w=4.82 l=0.5
Xwell_couple_p2 p well_p2 sky130_fd_pr__cap_mim_m3_1 w=6.72 l=6.72 $ 94 fF
Xwell_bias_p2 well_p2 tap_low vss sky130_fd_pr__res_xhigh_po_0p35 l=7
Xvaractor_p3 vctrl well_p3 vss sky130_fd_pr__cap_var_hvt w=4.82 l=0.5
Xwell_couple_p3 p well_p3 sky130_fd_pr__cap_mim_m3_1 w=6.72 l=6.72
Xwell_bias_p3 well_p3 tap_low vss sky130_fd_pr__res_xhigh_po_0p35 l=7
Xvaractor_p4 vctrl well_p4 vss sky130_fd_pr__cap_var_hvt w=4.82 l=0.5
Xwell_couple_p4 p well_p4 sky130_fd_pr__cap_mim_m3_1 w=6.72 l=6.72
Xwell_bias_p4 well_p4 tap_low vss sky130_fd_pr__res_xhigh_po_0p35 l=7
Xvaractor_p5 vctrl well_p5 vss sky130_fd_pr__cap_var_hvt w=5.44 l=0.5
Xwell_couple_p5 p well_p5 sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15 $ 107 fF
Xwell_bias_p5 well_p5 vdd_vco vss sky130_fd_pr__res_xhigh_po_0p35 l=7
Xvaractor_p6 vctrl well_p6 vss sky130_fd_pr__cap_var_hvt w=5.44 l=0.5
Xwell_couple_p6 p well_p6 sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15
Xwell_bias_p6 well_p6 vdd_vco vss sky130_fd_pr__res_xhigh_po_0p35 l=7
Xvaractor_p7 vctrl well_p7 vss sky130_fd_pr__cap_var_hvt w=5.44 l=0.5
Xwell_couple_p7 p well_p7 sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15
Xwell_bias_p7 well_p7 vdd_vco vss sky130_fd_pr__res_xhigh_po_0p35 l=7

* varactor slices on n
Xvaractor_n1 vctrl well_n1 vss sky130_fd_pr__cap_var_lvt w=3.59 l=0.5
Xwell_couple_n1 n well_n1 sky130_fd_pr__cap_mim_m3_1 w=5.78 l=5.78
Xwell_bias_n1 well_n1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=7
Xvaractor_n2 vctrl well_n2 vss sky130_fd_pr__cap_var_hvt w=4.82 l=0.5
Xwell_couple_n2 n well_n2 sky130_fd_pr__cap_mim_m3_1 w=6.72 l=6.72
Xwell_bias_n2 well_n2 tap_low vss sky130_fd_pr__res_xhigh_po_0p35 l=7
Xvaractor_n3 vctrl well_n3 vss sky130_fd_pr__cap_var_hvt w=4.82 l=0.5
Xwell_couple_n3 n well_n3 sky130_fd_pr__cap_mim_m3_1 w=6.72 l=6.72
Xwell_bias_n3 well_n3 tap_low vss sky130_fd_pr__res_xhigh_po_0p35 l=7
Xvaractor_n4 vctrl well_n4 vss sky130_fd_pr__cap_var_hvt w=4.82 l=0.5
Xwell_couple_n4 n well_n4 sky130_fd_pr__cap_mim_m3_1 w=6.72 l=6.72
Xwell_bias_n4 well_n4 tap_low vss sky130_fd_pr__res_xhigh_po_0p35 l=7
Xvaractor_n5 vctrl well_n5 vss sky130_fd_pr__cap_var_hvt w=5.44 l=0.5
Xwell_couple_n5 n well_n5 sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15
Xwell_bias_n5 well_n5 vdd_vco vss sky130_fd_pr__res_xhigh_po_0p35 l=7
Xvaractor_n6 vctrl well_n6 vss sky130_fd_pr__cap_var_hvt w=5.44 l=0.5
Xwell_couple_n6 n well_n6 sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15
Xwell_bias_n6 well_n6 vdd_vco vss sky130_fd_pr__res_xhigh_po_0p35 l=7
Xvaractor_n7 vctrl well_n7 vss sky130_fd_pr__cap_var_hvt w=5.44 l=0.5
Xwell_couple_n7 n well_n7 sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15
Xwell_bias_n7 well_n7 vdd_vco vss sky130_fd_pr__res_xhigh_po_0p35 l=7

* Band bank. Every bit is built of the same 22 fF unit, repeated, and its switch and pull devices
* scale with it, so the bank stays binary and monotonic across the MSB. A bit that is off has its
* plates pulled up to the rail to keep the switch junctions reverse biased under the tank swing.
* band bit 4
Xunit_p4_0 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p4_1 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p4_2 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p4_3 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p4_4 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p4_5 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p4_6 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p4_7 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p4_8 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p4_9 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p4_10 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p4_11 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p4_12 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p4_13 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p4_14 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p4_15 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n4_0 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n4_1 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n4_2 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n4_3 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n4_4 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n4_5 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n4_6 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n4_7 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n4_8 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n4_9 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n4_10 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n4_11 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n4_12 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n4_13 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n4_14 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n4_15 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xswitch4 plate_p4 band4 plate_n4 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ one 5 um finger a unit
Xpull_down_p4 plate_p4 band4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=1 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ DC path only
Xpull_up_p4 plate_p4 band4 vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=6.72 l=1 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ DC path only
Xpull_down_n4 plate_n4 band4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=1 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ DC path only
Xpull_up_n4 plate_n4 band4 vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=6.72 l=1 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ DC path only

* band bit 3
Xunit_p3_0 p plate_p3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p3_1 p plate_p3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p3_2 p plate_p3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p3_3 p plate_p3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p3_4 p plate_p3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p3_5 p plate_p3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p3_6 p plate_p3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p3_7 p plate_p3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n3_0 n plate_n3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n3_1 n plate_n3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n3_2 n plate_n3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n3_3 n plate_n3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n3_4 n plate_n3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n3_5 n plate_n3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n3_6 n plate_n3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n3_7 n plate_n3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xswitch3 plate_p3 band3 plate_n3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ one 5 um finger a unit
Xpull_down_p3 plate_p3 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=1 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ DC path only
Xpull_up_p3 plate_p3 band3 vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=3.36 l=1 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ DC path only
Xpull_down_n3 plate_n3 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=1 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ DC path only
Xpull_up_n3 plate_n3 band3 vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=3.36 l=1 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ DC path only

* band bit 2
Xunit_p2_0 p plate_p2 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p2_1 p plate_p2 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p2_2 p plate_p2 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p2_3 p plate_p2 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n2_0 n plate_n2 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n2_1 n plate_n2 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n2_2 n plate_n2 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n2_3 n plate_n2 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xswitch2 plate_p2 band2 plate_n2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ one 5 um finger a unit
Xpull_down_p2 plate_p2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=1 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ DC path only
Xpull_up_p2 plate_p2 band2 vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ DC path only
Xpull_down_n2 plate_n2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=1 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ DC path only
Xpull_up_n2 plate_n2 band2 vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=1.68 l=1 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ DC path only

* band bit 1
Xunit_p1_0 p plate_p1 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_p1_1 p plate_p1 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n1_0 n plate_n1 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xunit_n1_1 n plate_n1 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xswitch1 plate_p1 band1 plate_n1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ one 5 um finger a unit
Xpull_down_p1 plate_p1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ DC path only
Xpull_up_p1 plate_p1 band1 vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ DC path only
Xpull_down_n1 plate_n1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ DC path only
Xpull_up_n1 plate_n1 band1 vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ DC path only

* band bit 0
Xunit_p0_0 p plate_p0 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17 $ 22 fF unit, 25 MHz step at 4 GHz
Xunit_n0_0 n plate_n0 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xswitch0 plate_p0 band0 plate_n0 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one 5 um finger a unit
Xpull_down_p0 plate_p0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ DC path only
Xpull_up_p0 plate_p0 band0 vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ DC path only
Xpull_down_n0 plate_n0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ DC path only
Xpull_up_n0 plate_n0 band0 vdd_vco vdd_vco sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ DC path only

.ends vco_core
