Divider chain from the tank to the PFD
.include header.spice
.include cells.spice
.option method=trap
.param ftank=4e9 swing=0.35 level=0.5

* supplies, one for each block
vsupply vdd 0 {vdd}
vbuf vdd vdd_buf 0
vdiv vdd vdd_div 0
vout vdd vdd_out 0
vfeed vdd vdd_feed 0
vtspc vdd vdd_tspc 0

* bias, with the pump reference diode on icp_ref
xbias vdd 0 0 vref nbias icp_ref bias_gen
xpump_switch pump_source 0 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpump_diode icp_ref icp_ref pump_source vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* controls with real edges and source impedance
ven en_source 0 pwl 0 0 1n 0 1.05n {vdd}
xren en_source en 0 sky130_fd_pr__res_high_po_0p35 l=1
vrst rst_source 0 pwl 0 0 16n 0 16.05n {vdd}
xrrst rst_source rst_n 0 sky130_fd_pr__res_high_po_0p35 l=1

* tank stand in, 300 Ohm each side
vtank_p tank_p 0 sin({level} {swing} {ftank})
vtank_n tank_n 0 sin({level} {-swing} {ftank})
xrtank_p tank_p p 0 sky130_fd_pr__res_high_po_2p85 l=1.5
xrtank_n tank_n n 0 sky130_fd_pr__res_high_po_2p85 l=1.5
xwire_p p 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwire_n n 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

* sense the tank load of each cell
vsense_buf_p p buf_p 0
vsense_buf_n n buf_n 0
vsense_div_p p div_p 0
vsense_div_n n div_n 0

* output path
xbuf vdd_buf 0 nbias en buf_p buf_n clock_p clock_n cml_buf
xout vdd_out 0 nbias en clock_p clock_n clk_out cml2cmos
xwire_clock_p clock_p 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwire_clock_n clock_n 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xsampler clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xwire_out clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* feedback path
xdiv vdd_div 0 nbias en div_p div_n half_p half_n cml_div2
xfeed vdd_feed 0 nbias en half_p half_n half cml2cmos
xwire_half_p half_p 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwire_half_n half_n 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xsync vdd_tspc 0 half rst_n first_rst_n release_sync
xwire_first_rst first_rst_n 0 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8
xstage1 vdd_tspc 0 half first_rst_n q1 tspc_div2
xstage2 vdd_tspc 0 q1 rst_n q2 tspc_div2
xstage3 vdd_tspc 0 q2 rst_n q3 tspc_div2
xstage4 vdd_tspc 0 q3 rst_n fb tspc_div2_pfd
xstage5 vdd_tspc 0 fb rst_n fb_count tspc_div2
xwire_half half 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwire_q1 q1 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwire_q2 q2 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwire_q3 q3 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xpfd fb 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xlogic fb_count 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* stand in for the REF divider, 125 MHz through a kit resistor
vref ref_source 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
xrref ref_source ref 0 sky130_fd_pr__res_high_po_0p35 l=1
xrefdiv vdd_tspc 0 ref rst_n clk_logic tspc_div2
xlogic_clock clk_logic 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

.control
set num_threads=1

* run the nominal tank, then both band edges at the smallest swing
foreach tank_mhz 4000 3500 4500
  if $tank_mhz = 3500
    alterparam ftank=3.5e9
    alterparam swing=0.3
    alterparam level=0.45
    reset
  end
  if $tank_mhz = 4500
    alterparam ftank=4.5e9
    reset
  end
  tran 2p 60n 0 5p
  meas tran supply avg v(vdd) from=32n to=48n
  let half_supply = supply/2
  meas tran fb_first when v(fb)=$&half_supply rise=3 td=16n
  meas tran fb_last when v(fb)=$&half_supply rise=5 td=16n
  meas tran count_first when v(fb_count)=$&half_supply rise=2 td=16n
  meas tran count_last when v(fb_count)=$&half_supply rise=3 td=16n
  let f_fb = 2/(fb_last - fb_first)
  let f_count = 1/(count_last - count_first)
  echo "f_fb_$tank_mhz = $&f_fb"
  echo "f_count_$tank_mhz = $&f_count"
end

* report the nominal run in full
setplot tran1
let half_supply = supply/2
meas tran vref_v avg v(vref) from=32n to=48n
echo "vref_v = $&vref_v"

* duty cycles at half the supply
meas tran out_rise when v(clk_out)=$&half_supply rise=1 td=44n
meas tran out_next when v(clk_out)=$&half_supply rise=2 td=44n
meas tran out_fall when v(clk_out)=$&half_supply fall=1 td=$&out_rise
let duty_out = 100*(out_fall - out_rise)/(out_next - out_rise)
meas tran half_rise when v(half)=$&half_supply rise=1 td=44n
meas tran half_next when v(half)=$&half_supply rise=2 td=44n
meas tran half_fall when v(half)=$&half_supply fall=1 td=$&half_rise
let duty_feed = 100*(half_fall - half_rise)/(half_next - half_rise)
meas tran out_later when v(clk_out)=$&half_supply rise=5 td=44n
meas tran half_later when v(half)=$&half_supply rise=5 td=44n
let f_out = 4/(out_later - out_rise)
let f_half = 4/(half_later - half_rise)
echo "f_clk_out = $&f_out"
echo "f_feed = $&f_half"
echo "duty_clk_out = $&duty_out"
echo "duty_feed = $&duty_feed"

* supply current of each block over two feedback periods
meas tran i_cml_buf avg i(vbuf) from=32n to=48n
meas tran i_cml_div2 avg i(vdiv) from=32n to=48n
meas tran i_cml2cmos_out avg i(vout) from=32n to=48n
meas tran i_cml2cmos_feed avg i(vfeed) from=32n to=48n
meas tran i_tspc avg i(vtspc) from=32n to=48n
echo "supply_cml_buf = $&i_cml_buf"
echo "supply_cml_div2 = $&i_cml_div2"
echo "supply_cml2cmos_out = $&i_cml2cmos_out"
echo "supply_cml2cmos_feed = $&i_cml2cmos_feed"
echo "supply_tspc_chain = $&i_tspc"

* trace one feedback edge back to the tank edge that caused it
meas tran edge_fb when v(fb)=$&half_supply rise=4 td=16n
let window = edge_fb - 2n
meas tran edge_q3 when v(q3)=$&half_supply rise=1 td=$&window
let window = edge_q3 - 1n
meas tran edge_q2 when v(q2)=$&half_supply rise=1 td=$&window
let window = edge_q2 - 0.5n
meas tran edge_q1 when v(q1)=$&half_supply rise=1 td=$&window
let window = edge_q1 - 0.25n
meas tran edge_half when v(half)=$&half_supply rise=1 td=$&window
let window = edge_half - 0.5n
meas tran edge_div when v(half_p)=v(half_n) rise=1 td=$&window
let window = edge_div - 0.25n
meas tran edge_tank when v(p)=v(n) fall=1 td=$&window
let latency = edge_fb - edge_tank
let delay_cml_div2 = edge_div - edge_tank
let delay_cml2cmos = edge_half - edge_div
echo "latency_tank_to_fb = $&latency"
echo "delay_cml_div2 = $&delay_cml_div2"
echo "delay_cml2cmos_feed = $&delay_cml2cmos"

* tank load from the current in phase with dv/dt, over 16 ns
linearize v(p) v(n) i(vsense_buf_p) i(vsense_buf_n) i(vsense_div_p) i(vsense_div_n)
let first = 32n/2p
let last = 48n/2p
let slope_p = deriv(v(p))
let slope_n = deriv(v(n))
let swing_p = v(p) - mean(v(p)[first,last])
let swing_n = v(n) - mean(v(n)[first,last])
let norm_p = mean(slope_p[first,last]*slope_p[first,last])
let norm_n = mean(slope_n[first,last]*slope_n[first,last])
let power_p = mean(swing_p[first,last]*swing_p[first,last])
let power_n = mean(swing_n[first,last]*swing_n[first,last])
let c_buf_p = mean(i(vsense_buf_p)[first,last]*slope_p[first,last])/norm_p
let c_buf_n = mean(i(vsense_buf_n)[first,last]*slope_n[first,last])/norm_n
let c_div_p = mean(i(vsense_div_p)[first,last]*slope_p[first,last])/norm_p
let c_div_n = mean(i(vsense_div_n)[first,last]*slope_n[first,last])/norm_n
let r_buf_p = power_p/mean(i(vsense_buf_p)[first,last]*swing_p[first,last])
let r_div_p = power_p/mean(i(vsense_div_p)[first,last]*swing_p[first,last])
echo "c_load_cml_buf_p = $&c_buf_p"
echo "c_load_cml_buf_n = $&c_buf_n"
echo "c_load_cml_div2_p = $&c_div_p"
echo "c_load_cml_div2_n = $&c_div_n"
echo "r_load_cml_buf_p = $&r_buf_p"
echo "r_load_cml_div2_p = $&r_div_p"
.endc
.end
