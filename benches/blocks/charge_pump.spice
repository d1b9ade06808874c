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
.endc
.end
