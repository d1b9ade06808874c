VCO start-up bench
.include header.spice
.include cells.spice
.options method=trap

* Seed the operating point, because a wild Newton step drives the varactor model's cosh out of
* range and ngspice reports an error before gmin stepping recovers. The wells and the model's
* inner node start at their tap levels.
.nodeset v(p)=0.47 v(n)=0.47 v(vdd_vco)=1 v(vtrim)=0.85
+ v(xvco.xcore.well_p1)=0 v(xvco.xcore.xvaractor_p1.p2)=0
+ v(xvco.xcore.well_p2)=0.375 v(xvco.xcore.xvaractor_p2.p2)=0.375
+ v(xvco.xcore.well_p3)=0.375 v(xvco.xcore.xvaractor_p3.p2)=0.375
+ v(xvco.xcore.well_p4)=0.375 v(xvco.xcore.xvaractor_p4.p2)=0.375
+ v(xvco.xcore.well_p5)=1 v(xvco.xcore.xvaractor_p5.p2)=1
+ v(xvco.xcore.well_p6)=1 v(xvco.xcore.xvaractor_p6.p2)=1
+ v(xvco.xcore.well_p7)=1 v(xvco.xcore.xvaractor_p7.p2)=1
+ v(xvco.xcore.well_n1)=0 v(xvco.xcore.xvaractor_n1.p2)=0
+ v(xvco.xcore.well_n2)=0.375 v(xvco.xcore.xvaractor_n2.p2)=0.375
+ v(xvco.xcore.well_n3)=0.375 v(xvco.xcore.xvaractor_n3.p2)=0.375
+ v(xvco.xcore.well_n4)=0.375 v(xvco.xcore.xvaractor_n4.p2)=0.375
+ v(xvco.xcore.well_n5)=1 v(xvco.xcore.xvaractor_n5.p2)=1
+ v(xvco.xcore.well_n6)=1 v(xvco.xcore.xvaractor_n6.p2)=1
+ v(xvco.xcore.well_n7)=1 v(xvco.xcore.xvaractor_n7.p2)=1

* supply, bias and rail
vsupply vdd 0 {vdd}
vstandby standby_source 0 0
Xstandby_drive standby_source lp 0 sky130_fd_pr__res_high_po_0p35 l=1.1
xbias vdd 0 lp vref nbias icp_ref bias_gen
Xpump_diode icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
vrail rail_source 0 1.0
rrail rail_source rail 1
vsense rail vdd_vco 0

* enable edge at 1 ns, trim at reset code 8
.param enable_start={vdd}
venable enable_source 0 pwl(0 {enable_start} 1n {enable_start} 1.05n {vdd})
Xenable_drive enable_source en 0 sky130_fd_pr__res_high_po_0p35 l=1.1
vtrim3 trim3_source 0 {vdd}
Xtrim3_drive trim3_source trim3 0 sky130_fd_pr__res_high_po_0p35 l=1.1
vtrim2 trim2_source 0 0
Xtrim2_drive trim2_source trim2 0 sky130_fd_pr__res_high_po_0p35 l=1.1
vtrim1 trim1_source 0 0
Xtrim1_drive trim1_source trim1 0 sky130_fd_pr__res_high_po_0p35 l=1.1
vtrim0 trim0_source 0 0
Xtrim0_drive trim0_source trim0 0 sky130_fd_pr__res_high_po_0p35 l=1.1

* band 16 at mid control
vband4 band4_source 0 {vdd}
Xband4_drive band4_source band4 0 sky130_fd_pr__res_high_po_0p35 l=1.1
vband3 band3_source 0 0
Xband3_drive band3_source band3 0 sky130_fd_pr__res_high_po_0p35 l=1.1
vband2 band2_source 0 0
Xband2_drive band2_source band2 0 sky130_fd_pr__res_high_po_0p35 l=1.1
vband1 band1_source 0 0
Xband1_drive band1_source band1 0 sky130_fd_pr__res_high_po_0p35 l=1.1
vband0 band0_source 0 0
Xband0_drive band0_source band0 0 sky130_fd_pr__res_high_po_0p35 l=1.1
vcontrol control_source 0 0.9
Xcontrol_drive control_source vctrl 0 sky130_fd_pr__res_high_po_0p35 l=1.1

* oscillator
xtrim vdd 0 vref vdd_vco en trim3 trim2 trim1 trim0 vtrim vco_trim
xvco vdd_vco 0 p n vctrl vtrim en band4 band3 band2 band1 band0 vco

* tank loads, converter inputs as MIM
xbuffer vdd 0 nbias en p n buffer_p buffer_n cml_buf
xprescaler vdd 0 nbias en p n prescale_p prescale_n cml_div2
Xbuffer_p_load buffer_p 0 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
Xbuffer_n_load buffer_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
Xprescale_p_load prescale_p 0 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
Xprescale_n_load prescale_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39

* estimated wires between the blocks, length and capacitance per um beside each
Xwire_p p 0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ 60 um at 0.12 fF/um, tank to buffer and prescaler
Xwire_n n 0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ 60 um at 0.12 fF/um
Xwire_vctrl vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 $ 250 um at 0.08 fF/um
Xwire_vtrim vtrim 0 sky130_fd_pr__cap_mim_m3_1 w=1.64 l=1.64 $ 80 um at 0.08 fF/um
Xwire_vdd_vco vdd_vco 0 sky130_fd_pr__cap_mim_m3_1 w=4.09 l=4.09 $ 120 um at 0.3 fF/um, wide strap
Xwire_nbias nbias 0 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85 $ 400 um at 0.08 fF/um
Xwire_vref vref 0 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31 $ 300 um at 0.08 fF/um
Xwire_icp_ref icp_ref 0 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68 $ 200 um at 0.08 fF/um
Xwire_lp lp 0 sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ 150 um at 0.08 fF/um
Xwire_en en 0 sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ 150 um at 0.08 fF/um
Xwire_trim3 trim3 0 sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ 150 um at 0.08 fF/um
Xwire_trim2 trim2 0 sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ 150 um at 0.08 fF/um
Xwire_trim1 trim1 0 sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ 150 um at 0.08 fF/um
Xwire_trim0 trim0 0 sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ 150 um at 0.08 fF/um
Xwire_band4 band4 0 sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ 150 um at 0.08 fF/um
Xwire_band3 band3 0 sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ 150 um at 0.08 fF/um
Xwire_band2 band2 0 sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ 150 um at 0.08 fF/um
Xwire_band1 band1 0 sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ 150 um at 0.08 fF/um
Xwire_band0 band0 0 sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ 150 um at 0.08 fF/um

.control
set num_threads=1

* take the enabled operating point
op
let tank_dc_v = 0.5 * (v(p) + v(n))
let headroom_v = v(vdd_vco) - v(n) + @m.xvco.xcore.xnmos.msky130_fd_pr__nfet_01v8[vdsat]
let vtrim8_v = v(vtrim)
echo "tank_dc_v = $&tank_dc_v"
echo "headroom_v = $&headroom_v"
echo "vtrim8_v = $&vtrim8_v"
destroy all

* Start from the enable edge at code 8. A tank that does not start never crosses 0.1 V, so its
* measures fail and the bench fails.
alterparam enable_start=0
reset
echo "start-up at trim code 8"
tran 5p 400n 0 5p
let tank = v(p) - v(n)
meas tran code8_start when tank=0.2 rise=1
meas tran code8_first when tank=0.1 rise=1 td=380n
meas tran code8_last when tank=0.1 rise=41 td=380n
meas tran code8_swing pp tank from=390n to=400n
meas tran code8_current avg i(vsense) from=380n to=400n
let start8_frequency_ghz = 40 / (code8_last - code8_first) / 1e9
let start8_swing_v = code8_swing
let start8_current_ma = code8_current * 1e3
let start8_time_ns = (code8_start - 1e-9) * 1e9
echo "start8_frequency_ghz = $&start8_frequency_ghz"
echo "start8_swing_v = $&start8_swing_v"
echo "start8_current_ma = $&start8_current_ma"
echo "start8_time_ns = $&start8_time_ns"
destroy all

* repeat at code 0
alter vtrim3 dc=0
echo "start-up at trim code 0"
tran 5p 400n 0 5p
let tank = v(p) - v(n)
meas tran code0_start when tank=0.2 rise=1
meas tran code0_first when tank=0.1 rise=1 td=380n
meas tran code0_last when tank=0.1 rise=41 td=380n
meas tran code0_swing pp tank from=390n to=400n
meas tran code0_current avg i(vsense) from=380n to=400n
let start0_frequency_ghz = 40 / (code0_last - code0_first) / 1e9
let start0_swing_v = code0_swing
let start0_current_ma = code0_current * 1e3
let start0_time_ns = (code0_start - 1e-9) * 1e9
echo "start0_frequency_ghz = $&start0_frequency_ghz"
echo "start0_swing_v = $&start0_swing_v"
echo "start0_current_ma = $&start0_current_ma"
echo "start0_time_ns = $&start0_time_ns"
.endc
.end
