Control voltage monitor bench
.include header.spice
.include cells.spice

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vmeter vdd monitor_supply 0

* enable, off from 85 us to 95 us
venable enable_drive 0 pwl(0 {vdd} 85u {vdd} 85.00005u 0 95u 0 95.00005u {vdd})
Xenable_source enable_drive en vss sky130_fd_pr__res_high_po_1p41 l=7.5

* VCTRL sweep 0.2 to 1.6 V and back through the filter's R3
vsweep sweep 0 dc 0.4 ac 1 pwl(0 0.2 40u 1.6 80u 0.2 100u 0.2)
Xfilter_r3 sweep filter_out vss sky130_fd_pr__res_high_po_1p41 l=33.5
vprobe filter_out vctrl 0

xbias vdd vss vss vref nbias icp_ref bias_gen
xmonitor monitor_supply vss vref nbias en vctrl low high vctrl_mon

* pump reference diode on icp_ref
Xpump_switch pump_source vss vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xpump_diode icp_ref icp_ref pump_source vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* logic inputs and wire on the flags
Xlow_load low vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xhigh_load high vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.control
set num_threads=1
option method=trap
echo "vctrl_mon: input capacitance at 0.4 V"
ac lin 1 1meg 1meg
let input_cap_ff = 1e15*imag(i(vprobe))/(2*pi*1meg)
print input_cap_ff
echo "vctrl_mon: slow sweep up and down, then disabled"
tran 10n 100u 0 10n

* find the four thresholds
meas tran low_off_v find v(vctrl) when v(low)=0.9 fall=1 from=5u to=40u
meas tran high_on_v find v(vctrl) when v(high)=0.9 rise=1 from=5u to=40u
meas tran high_off_v find v(vctrl) when v(high)=0.9 fall=1 from=40u to=80u
meas tran low_on_v find v(vctrl) when v(low)=0.9 rise=1 from=40u to=80u

* take supply and disabled state
meas tran supply_a avg i(vmeter) from=15u to=20u
meas tran disabled_supply_a avg i(vmeter) from=90u to=95u
meas tran disabled_low_v max v(low) from=88u to=95u
meas tran disabled_high_v max v(high) from=88u to=95u

* convert to bench units
let supply_ua = 1e6*supply_a
let disabled_supply_ua = 1e6*disabled_supply_a
let low_hysteresis_mv = 1e3*(low_off_v - low_on_v)
let high_hysteresis_mv = 1e3*(high_on_v - high_off_v)

* print figures
echo "low_on_v = $&low_on_v"
echo "low_off_v = $&low_off_v"
echo "high_on_v = $&high_on_v"
echo "high_off_v = $&high_off_v"
echo "low_hysteresis_mv = $&low_hysteresis_mv"
echo "high_hysteresis_mv = $&high_hysteresis_mv"
echo "supply_ua = $&supply_ua"
echo "disabled_supply_ua = $&disabled_supply_ua"
echo "disabled_low_v = $&disabled_low_v"
echo "disabled_high_v = $&disabled_high_v"
.endc
.end
