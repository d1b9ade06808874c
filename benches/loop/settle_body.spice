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

* transistor blocks of the loop
xbias vdd vss bias_lp vref nbias icp_ref bias_gen
xretime vdd vss ref_clk div_rst_n ref_pfd div_rst_q ref_retime
xpfd vdd vss ref_pfd fb_125m div_rst_q up upb dn dnb pfd
* PFD up drives pump down, as in the analog top, for the falling tuning curve
xpump vdd vss icp_ref cp_en vctrl_preset dn dnb up upb vcp charge_pump
xfilter vss vcp vctrl loop_filter
xmonitor vdd vss vref nbias monitor_en vctrl vctrl_low vctrl_high vctrl_mon
xvaractor_port vctrl vss sky130_fd_pr__cap_mim_m3_1 w={varactor_side} l={varactor_side}

* Behavioural oscillator and divider fitted to the VCO bench at this corner. The oscillator runs at
* the divided rate, so only feedback edges become events; its control input draws no current, and the
* varactor port is the capacitor above.
* Its models vco_divided and fb_edge are written with the run settings.
avco vctrl fb_event vco_divided
afb [fb_event] [fb_125m] fb_edge

