* hilpll bench body
.include driver.spice
* supply through package impedance
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 0.5
vground vss 0 0

* reference and controls through bench drivers
xref_drv vdd vss ref_src ref_clk bench_driver
xrst_drv vdd vss rst_src div_rst_n bench_driver
xcp_drv vdd vss cp_src cp_en bench_driver
vcode_hi code_hi 0 {vdd}
vcode_lo code_lo 0 0
xvco_en vdd vss code_hi vco_en bench_driver
xdiv_en vdd vss code_hi div_en bench_driver
xpreset vdd vss code_lo vctrl_preset bench_driver
xbias_lp vdd vss code_lo bias_lp bench_driver
xband4 vdd vss band4_src band4 bench_driver
xband3 vdd vss band3_src band3 bench_driver
xband2 vdd vss band2_src band2 bench_driver
xband1 vdd vss band1_src band1 bench_driver
xband0 vdd vss band0_src band0 bench_driver
xtrim3 vdd vss code_hi trim3 bench_driver
xtrim2 vdd vss code_lo trim2 bench_driver
xtrim1 vdd vss code_lo trim1 bench_driver
xtrim0 vdd vss code_lo trim0 bench_driver

* IP with its output loads
xtop vdd vss ref_clk clk_out clk_logic fb_count vctrl_low vctrl_high
+ band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ vco_en div_en div_rst_n cp_en vctrl_preset bias_lp hilpll_analog
xsampler clk_out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlogic_clk clk_logic vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xlogic_count fb_count vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xlogic_low vctrl_low vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xlogic_high vctrl_high vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

