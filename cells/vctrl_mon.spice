* Control voltage window monitor

.subckt vctrl_mon vdd vss vref nbias en vctrl low high

* enable inverse
Xen_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum size
Xen_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum size

* force vref across the reference resistor
Xforce_in_r force_mirror sense vforce_source vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold for 1.0 V input
Xforce_in_v force_gate vref vforce_source vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold for 1.0 V input
Xforce_load_r force_mirror force_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode level near the output level
Xforce_load_v force_gate force_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode level near the output level
Xforce_tail vforce_source nbias force_foot vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.6 uA
Xforce_enable force_foot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
Xforce_off force_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
Xforce_comp force_gate vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF dominant pole
Xforce force_drain force_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, long for matching
Xreference_head force_drain sense vss sky130_fd_pr__res_xhigh_po_0p69 l=126.8 $ 400 kOhm
Xreference sense vss vss sky130_fd_pr__res_xhigh_po_0p69 l=317 $ 1 MOhm, 1 uA

* threshold ladder, taps at 0.40 0.44 1.36 1.40 times vref
* The reference branch carries a 400 kOhm head, so that its drain sits at the ladder's 1.4 V top and the
* copy carries the reference current even where the source device is near triode at 1.71 V.
Xladder_source tap_140 force_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the reference current
Xladder_top tap_140 tap_136 vss sky130_fd_pr__res_xhigh_po_0p69 l=12.68 $ 40 kOhm
Xladder_middle tap_136 tap_044 vss sky130_fd_pr__res_xhigh_po_0p69 l=291.6 $ 920 kOhm
Xladder_step tap_044 tap_040 vss sky130_fd_pr__res_xhigh_po_0p69 l=12.68 $ 40 kOhm
Xladder_bottom tap_040 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=126.8 $ 400 kOhm

* select thresholds for hysteresis
Xpick_040 tap_040 low_n low_threshold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
Xpick_044 tap_044 low low_threshold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
Xpick_140 tap_140 high high_threshold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
Xpick_136 tap_136 high_n high_threshold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
Xlow_hold low_threshold vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, holds through the swap
Xhigh_hold high_threshold vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, holds through the swap

* high comparator
Xhigh_in_v high_mirror vctrl high_source vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate on VCTRL
Xhigh_in_t high_compare high_threshold high_source vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhigh_load_v high_mirror high_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhigh_load_t high_compare high_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhigh_tail high_source nbias high_foot vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.6 uA
Xhigh_enable high_foot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
Xhigh_rest high_compare en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch

* low comparator
Xlow_in_v low_compare vctrl low_source vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate on VCTRL
Xlow_in_t low_mirror low_threshold low_source vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlow_load_t low_mirror low_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlow_load_v low_compare low_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlow_tail low_source force_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the reference current
Xlow_rest low_compare en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch

* second stages
* A first stage's output rests near an inverter's trip point at 105 C, because its input pair sits at
* the threshold's common mode. A gain stage matched to the mirror load switches at the balance instead.
Xhigh_gain_a high_n_raw high_compare vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the load
Xhigh_gain_b high_n_raw high_compare vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the load
Xhigh_sink high_n_raw nbias high_sink_foot vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the tail
Xhigh_sink_enable high_sink_foot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
Xlow_gain_a low_n_raw low_compare vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the load
Xlow_gain_b low_n_raw low_compare vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the load
Xlow_source low_n_raw force_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the tail
Xlow_park low_n_raw en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the NOR input in standby

* square up and gate with en
Xhigh_nor_p1 high_nor high_n_raw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhigh_nor_p2 high en_n high_nor vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhigh_nor_n1 high high_n_raw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhigh_nor_n2 high en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhigh_out_p high_n high vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhigh_out_n high_n high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlow_nor_p1 low_nor low_n_raw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlow_nor_p2 low en_n low_nor vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlow_nor_n1 low low_n_raw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlow_nor_n2 low en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlow_out_p low_n low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlow_out_n low_n low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vctrl_mon
