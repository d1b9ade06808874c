Charge pump currents, matching and standby leakage
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}

* held controls through kit resistors
vhigh high_src 0 {vdd}
vlow low_src 0 0
xhigh high_src high 0 sky130_fd_pr__res_high_po_0p35 l=1
xlow low_src low 0 sky130_fd_pr__res_high_po_0p35 l=1

* one reference each, running, and one in standby
xbias_up vdd 0 low vref_up nbias_up icp_up bias_gen
xbias_dn vdd 0 low vref_dn nbias_dn icp_dn bias_gen
xbias_off vdd 0 low vref_off nbias_off icp_off bias_gen
xbias_standby vdd 0 high vref_standby nbias_standby icp_standby bias_gen

* up alone, down alone, and tri-stated with the PFD in reset
xup vdd 0 icp_up high low high low low high up_out charge_pump
xdn vdd 0 icp_dn high low low high high low dn_out charge_pump
xoff vdd 0 icp_off low low low high low high off_out charge_pump

* tri-stated in standby, where bias_gen stops icp_ref
xunbiased vdd 0 icp_standby low low low high low high unbiased_out charge_pump

* enable step with both PFD outputs idle, into the loop filter and varactor port
xbias_kick vdd 0 low vref_kick nbias_kick icp_kick bias_gen
vkick_en_src kick_en_src 0 pwl(0 0 5n 0 5.1n {vdd})
xkick_en_drive kick_en_src kick_en 0 sky130_fd_pr__res_high_po_0p35 l=1
xkick vdd 0 icp_kick kick_en low low high low high kick_out charge_pump
vkick_meter kick_out kick_vcp 0
xkick_filter 0 kick_vcp kick_vctrl loop_filter
xkick_varactor kick_vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ic v(kick_vcp)=0.9 v(xkick_filter.zero)=0.9 v(kick_vctrl)=0.9 v(kick_out)=0.9

* output held at the sweep level
vout out 0 0.9
vup_meter up_out out 0
vdn_meter out dn_out 0
voff_meter off_out out 0
vunbiased_meter unbiased_out out 0

.control
set num_threads=1

* currents at mid range
op
let up_ua = 1e6 * i(vup_meter)
let dn_ua = 1e6 * i(vdn_meter)
let leak = 1e9 * i(voff_meter)
let leak_unbiased = 1e9 * i(vunbiased_meter)
echo "icp_up_ua = $&up_ua"
echo "icp_dn_ua = $&dn_ua"
echo "standby_leak_na = $&leak"
echo "standby_unbiased_leak_na = $&leak_unbiased"

* matching over the output range
dc vout 0.3 1.501 0.05
let mismatch = 200 * (i(vup_meter) - i(vdn_meter)) / (i(vup_meter) + i(vdn_meter))
let worst = vecmax(abs(mismatch))
let leak_worst = 1e9 * vecmax(abs(i(voff_meter)))
let unbiased_worst = 1e9 * vecmax(abs(i(vunbiased_meter)))
echo "mismatch_pct = $&worst"
echo "standby_leak_worst_na = $&leak_worst"
echo "standby_unbiased_leak_worst_na = $&unbiased_worst"

* enable step
option method=trap
tran 10p 45n 0 10p
meas tran kick_peak max v(kick_vcp) from=5n to=25n
meas tran kick_low min v(kick_vcp) from=5n to=25n
meas tran kick_before avg v(kick_vcp) from=2n to=5n
meas tran kick_after avg v(kick_vcp) from=35n to=45n
meas tran kick_charge integ i(vkick_meter) from=5n to=45n
let enable_kick_up_mv = 1e3 * (kick_peak - kick_before)
let enable_kick_down_mv = 1e3 * (kick_low - kick_before)
let enable_step_mv = 1e3 * (kick_after - kick_before)
let enable_charge_fc = 1e15 * kick_charge
echo "enable_kick_up_mv = $&enable_kick_up_mv"
echo "enable_kick_down_mv = $&enable_kick_down_mv"
echo "enable_step_mv = $&enable_step_mv"
echo "enable_charge_fc = $&enable_charge_fc"
wrdata kick.txt v(kick_vcp) i(vkick_meter) v(kick_en) v(xkick.en_b) v(xkick.up_d) v(xkick.dn_d) v(xkick.dump) v(xkick.sense) v(icp_kick) v(xkick.up_s) v(xkick.dn_s) v(xkick.replica)
.endc
.end
