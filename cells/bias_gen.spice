* Bias generator

.subckt bias_gen vdd vss lp vref nbias icp_ref

* standby inverse
Xlp_p lp_n lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum size
Xlp_n lp_n lp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum size

* bandgap mirror
Xmirror_a sense_a gap_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, long for matching
Xmirror_b sense_b gap_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, long for matching
Xmirror_out1 vref gap_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the branch current
Xmirror_out2 vref gap_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the branch current

* bandgap branches
Xlift_a sense_a emitter_a vss sky130_fd_pr__res_xhigh_po_0p69 l=75.6 $ lifts amplifier input to 0.9 V
Xq_a vss vss emitter_a sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one unit
* The lift and PTAT resistors of branch b are one strip. Two strips in series left a node that
* stopped the operating point on a singular matrix at ss and 1.70 V.
Xlift_b sense_b emitter_b vss sky130_fd_pr__res_xhigh_po_0p69 l=92.6 $ lift plus VT ln 8 over 1 uA
Xq_b1 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units, ratio 8
Xq_b2 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq_b3 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq_b4 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq_b5 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq_b6 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq_b7 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq_b8 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40

* output branch
Xptat_out vref emitter_out vss sky130_fd_pr__res_xhigh_po_0p69 l=90 $ PTAT share of VREF
Xq_out vss vss emitter_out sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one unit
Xscale vref vss vss sky130_fd_pr__res_xhigh_po_0p69 l=350 $ scales 1.2 V to 1.0 V
Xvref_cap vref vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, settles in 0.15 us

* bandgap amplifier
* The tail has a feed of its own. A tail copied from the core let the loop latch at full
* current with the input pair in triode.
Xamp_in_b amp_mirror sense_b amp_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 0.9 V input
Xamp_in_a gap_gate sense_a amp_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 0.9 V input
Xamp_load_b amp_mirror amp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode level near the output level
Xamp_load_a gap_gate amp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode level near the output level
Xamp_feed amp_bias vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.5 to 1 uA over corners
Xamp_diode amp_bias amp_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, low gm for a quiet tail
Xamp_tail amp_source amp_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the feed, sets start-up speed

* bandgap start-up
Xgap_pull1 gap_pull vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series, 0.3 uA always on
Xgap_pull2 gap_kick vss gap_pull vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgap_sense gap_kick sense_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the pull once the core runs
Xgap_kicker gap_gate gap_kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, limits the overshoot

* beta multiplier
Xbeta_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the unit, 20 uA
Xbeta_wide beta_gate nbias beta_source vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45 $ four units
Xbeta_res beta_source vss vss sky130_fd_pr__res_high_po_1p41 l=14 $ sets 20 uA at tt
Xbeta_top_n nbias beta_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA
Xbeta_top_p beta_gate beta_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA
Xnbias_cap nbias vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF against tail kickback

* beta multiplier start-up and standby
Xbeta_pull beta_kick lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.7 uA, off in standby
Xbeta_sense beta_kick nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the pull once the core runs
Xbeta_hold beta_kick lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
Xbeta_kicker beta_gate beta_kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts the loop in 0.1 us
Xbeta_off_n nbias lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
Xbeta_off_p beta_gate lp_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* pump reference amplifier
Xref_in_x ref_mirror pump_sense ref_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold for 1.0 V input
Xref_in_v ref_gate vref ref_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold for 1.0 V input
Xref_load_x ref_mirror ref_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode level near the output level
Xref_load_v ref_gate ref_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode level near the output level
Xref_tail ref_source nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit, 10 uA
Xref_comp ref_gate vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF dominant pole
Xref_off ref_gate lp_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* VREF across Rx
Xforce pump_sense ref_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA, gate within the amplifier range
Xrx1 pump_sense rx1 vss sky130_fd_pr__res_high_po_1p41 l=20.5 $ Rx, ten 5 kOhm segments
Xrx2 rx1 rx2 vss sky130_fd_pr__res_high_po_1p41 l=20.5
Xrx3 rx2 rx3 vss sky130_fd_pr__res_high_po_1p41 l=20.5
Xrx4 rx3 rx4 vss sky130_fd_pr__res_high_po_1p41 l=20.5
Xrx5 rx4 rx5 vss sky130_fd_pr__res_high_po_1p41 l=20.5
Xrx6 rx5 rx6 vss sky130_fd_pr__res_high_po_1p41 l=20.5
Xrx7 rx6 rx7 vss sky130_fd_pr__res_high_po_1p41 l=20.5
Xrx8 rx7 rx8 vss sky130_fd_pr__res_high_po_1p41 l=20.5
Xrx9 rx8 rx9 vss sky130_fd_pr__res_high_po_1p41 l=20.5
Xrx10 rx9 vss vss sky130_fd_pr__res_high_po_1p41 l=20.5

* turn to a sink
Xcopy copy_gate ref_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the forcing device
Xsink_diode copy_gate copy_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching
Xsink icp_ref copy_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ k = 1
Xsink_off copy_gate lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

.ends bias_gen
