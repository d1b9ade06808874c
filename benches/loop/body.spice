* hilpll bench body
.include driver.spice

* supply through package impedance
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 0.5
vground vss 0 0

* reference, release and pump enable through bench drivers
xref_drv vdd vss ref_src ref_clk bench_driver
xrst_drv vdd vss rst_src div_rst_n bench_driver
xcp_drv vdd vss cp_src cp_en bench_driver

* static controls through about 2 kOhm each
vcode_hi code_hi 0 {vdd}
vcode_lo code_lo 0 0
xvco_en code_hi vco_en vss sky130_fd_pr__res_high_po_0p35 l=2
xdiv_en code_hi div_en vss sky130_fd_pr__res_high_po_0p35 l=2
xpreset code_lo vctrl_preset vss sky130_fd_pr__res_high_po_0p35 l=2
xbias_lp code_lo bias_lp vss sky130_fd_pr__res_high_po_0p35 l=2
xband4 band4_src band4 vss sky130_fd_pr__res_high_po_0p35 l=2
xband3 band3_src band3 vss sky130_fd_pr__res_high_po_0p35 l=2
xband2 band2_src band2 vss sky130_fd_pr__res_high_po_0p35 l=2
xband1 band1_src band1 vss sky130_fd_pr__res_high_po_0p35 l=2
xband0 band0_src band0 vss sky130_fd_pr__res_high_po_0p35 l=2
xtrim3 code_hi trim3 vss sky130_fd_pr__res_high_po_0p35 l=2
xtrim2 code_lo trim2 vss sky130_fd_pr__res_high_po_0p35 l=2
xtrim1 code_lo trim1 vss sky130_fd_pr__res_high_po_0p35 l=2
xtrim0 code_lo trim0 vss sky130_fd_pr__res_high_po_0p35 l=2

* IP with its output loads
xtop vdd vss ref_clk clk_out clk_logic fb_count vctrl_low vctrl_high
+ band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ vco_en div_en div_rst_n cp_en vctrl_preset bias_lp hilpll_analog
xsampler clk_out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlogic_clk clk_logic vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xlogic_count fb_count vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xlogic_low vctrl_low vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xlogic_high vctrl_high vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
