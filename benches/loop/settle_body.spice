* hilpll settling-run body: behavioural oscillator and divider, the rest transistors
.include driver.spice

* supply through package impedance
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 0.5
vground vss 0 0

* reference, release and pump enable through bench drivers
xref_drv vdd vss ref_src ref_clk bench_driver
xrst_drv vdd vss rst_src div_rst_n bench_driver
xcp_drv vdd vss cp_src cp_en bench_driver
vcode_hi code_hi 0 {vdd}
vcode_lo code_lo 0 0
xpreset code_lo vctrl_preset vss sky130_fd_pr__res_high_po_0p35 l=2
xbias_lp code_lo bias_lp vss sky130_fd_pr__res_high_po_0p35 l=2
xmonitor_en code_hi monitor_en vss sky130_fd_pr__res_high_po_0p35 l=2
xdiv_en code_hi div_en vss sky130_fd_pr__res_high_po_0p35 l=2

* transistor blocks of the loop
xbias vdd vss bias_lp vref nbias icp_ref bias_gen
xretime vdd vss div_en ref_clk div_rst_n ref_retimed div_rst_q pfd_rst_q ref_retime

* The PFD's reference comes from a source of its own, timed by the whole transistor run's delay
* through the matched path, through that path's last stage and its counter-stage load, so the PFD
* sees the circuit's edge. The whole path took about 40 % of this run's CPU time (design notes, Benches).
xref_pfd_drv vdd vss ref_pfd_src ref_match_in bench_driver
xmatch_last vdd vss ref_match_in ref_pfd ref_match_stage out_up=3 out_down=1.5
xmatch_counter_up match_counter ref_pfd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the counter stage's clock input
xmatch_counter_down match_counter ref_pfd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as the counter stage's clock input
* The retimer drives the matched path's input as a kit capacitor. A copy of the input inverter with
* its output open made the 27 C operating point at ff_cold singular (run LB7).
xmatch_in_load ref_retimed vss sky130_fd_pr__cap_mim_m3_1 w=1.94 l=1.94  $ 7.5 fF, the input inverter's gate charge over a full swing at tt
xpfd vdd vss ref_pfd fb_125m pfd_rst_q up upb dn dnb pfd
* PFD up drives pump down, as in the analog top, for the falling tuning curve
xpump vdd vss icp_ref cp_en vctrl_preset dn dnb up upb vcp charge_pump
xfilter vss vcp vctrl loop_filter
xmonitor vdd vss vref nbias monitor_en vctrl vctrl_low vctrl_high vctrl_mon
xvaractor_port vctrl vss sky130_fd_pr__cap_mim_m3_1 w={varactor_side} l={varactor_side}

* Behavioural oscillator and divider fitted to the VCO bench at this corner. The oscillator runs at
* the divided rate, so only feedback edges become events; its control input draws no current, and the
* varactor port is the capacitor above.
* Its models vco_divided and fb_edge are written with the run settings.
* It runs at the 250 MHz stage, and the last divide-by-2 is the transistor stage that drives the PFD
* and the counter stage.
avco vctrl fb_event vco_divided
afb [fb_event] [fb_250m] fb_edge
xdiv4 vdd vss fb_250m div_rst_q fb_125m tspc_div2_pfd
xdiv5 vdd vss fb_125m div_rst_q fb_count tspc_div2
xlogic_count fb_count vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* wire loads estimated as in the analog top
Xwire_fb_250m fb_250m vss sky130_fd_pr__cap_mim_m3_1 w=0.95 l=0.95 $ 15 um x 0.12 fF/um = 1.8 fF, TSPC stage to stage
Xwire_fb_125m fb_125m vss sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73 $ 50 um x 0.12 fF/um = 6.0 fF, divider to PFD and counter stage
Xwire_ref_retimed ref_retimed vss sky130_fd_pr__cap_mim_m3_1 w=1.10 l=1.10 $ 20 um x 0.12 fF/um = 2.4 fF, retimer to matched path
Xwire_ref_pfd ref_pfd vss sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73 $ 50 um x 0.12 fF/um = 6.0 fF, matched path to PFD
Xwire_div_rst_q div_rst_q vss sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ 100 um x 0.12 fF/um = 12.0 fF, retimer to five TSPC stages
Xwire_pfd_rst_q pfd_rst_q vss sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73 $ 50 um x 0.12 fF/um = 6.0 fF, retimer to PFD
Xwire_up up vss sky130_fd_pr__cap_mim_m3_1 w=1.34 l=1.34 $ 30 um x 0.12 fF/um = 3.6 fF, PFD to pump
Xwire_upb upb vss sky130_fd_pr__cap_mim_m3_1 w=1.34 l=1.34 $ 30 um x 0.12 fF/um = 3.6 fF, PFD to pump
Xwire_dn dn vss sky130_fd_pr__cap_mim_m3_1 w=1.34 l=1.34 $ 30 um x 0.12 fF/um = 3.6 fF, PFD to pump
Xwire_dnb dnb vss sky130_fd_pr__cap_mim_m3_1 w=1.34 l=1.34 $ 30 um x 0.12 fF/um = 3.6 fF, PFD to pump
Xwire_vcp vcp vss sky130_fd_pr__cap_mim_m3_1 w=1.34 l=1.34 $ 30 um x 0.12 fF/um = 3.6 fF, pump to filter
Xwire_vctrl vctrl vss sky130_fd_pr__cap_mim_m3_1 w=3.00 l=3.00 $ 150 um x 0.12 fF/um = 18.0 fF, filter to varactors and monitor
Xwire_vref vref vss sky130_fd_pr__cap_mim_m3_1 w=3.00 l=3.00 $ 150 um x 0.12 fF/um = 18.0 fF, bandgap to LDO, trim DAC and monitor
Xwire_nbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46 $ 200 um x 0.12 fF/um = 24.0 fF, bias to LDO, CML blocks and monitor
Xwire_icp_ref icp_ref vss sky130_fd_pr__cap_mim_m3_1 w=2.19 l=2.19 $ 80 um x 0.12 fF/um = 9.6 fF, bias to pump
