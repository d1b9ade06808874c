hilpll power-up of the whole IP from 0 V
.include header.spice
.include cells.spice
.include settings.spice

* supply ramp through package impedance
vsupply vdd_pin 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_pin vdd 0.5
vground vss 0 0

* logic outputs as reset leaves them, about 2 kOhm each
* The logic shares the pad supply, so its high outputs rise with vdd.
xvco_en vss vco_en vss sky130_fd_pr__res_high_po_0p35 l=2
xdiv_en vss div_en vss sky130_fd_pr__res_high_po_0p35 l=2
xdiv_rst_n vss div_rst_n vss sky130_fd_pr__res_high_po_0p35 l=2
xcp_en vss cp_en vss sky130_fd_pr__res_high_po_0p35 l=2
xpreset vss vctrl_preset vss sky130_fd_pr__res_high_po_0p35 l=2
xbias_lp vss bias_lp vss sky130_fd_pr__res_high_po_0p35 l=2
xband4 vdd band4 vss sky130_fd_pr__res_high_po_0p35 l=2
xband3 vss band3 vss sky130_fd_pr__res_high_po_0p35 l=2
xband2 vss band2 vss sky130_fd_pr__res_high_po_0p35 l=2
xband1 vss band1 vss sky130_fd_pr__res_high_po_0p35 l=2
xband0 vss band0 vss sky130_fd_pr__res_high_po_0p35 l=2
xtrim3 vdd trim3 vss sky130_fd_pr__res_high_po_0p35 l=2
xtrim2 vss trim2 vss sky130_fd_pr__res_high_po_0p35 l=2
xtrim1 vss trim1 vss sky130_fd_pr__res_high_po_0p35 l=2
xtrim0 vss trim0 vss sky130_fd_pr__res_high_po_0p35 l=2

* reference held low
* The board clock may start later than the supply, and a held reference keeps the run's steps long.
xref vss ref_clk vss sky130_fd_pr__res_high_po_0p35 l=2

* IP with its output loads
xtop vdd vss ref_clk clk_out clk_logic fb_count vctrl_low vctrl_high
+ band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ vco_en div_en div_rst_n cp_en vctrl_preset bias_lp hilpll_analog
xsampler clk_out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlogic_clk clk_logic vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xlogic_count fb_count vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xlogic_low vctrl_low vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xlogic_high vctrl_high vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* run from the all-zero state at 0 V supply
.options method=trap
.save v(vdd) v(xtop.vref) v(xtop.vdd_vco)
.tran {tstep} {tstop} 0 {tmax}

.control
set num_threads=1
run
wrdata powerup.txt v(vdd) v(xtop.vref) v(xtop.vdd_vco)
.endc
.end
