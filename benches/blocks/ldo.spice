VCO rail regulator bench
.include header.spice
.include cells.spice

* supply with ripple for PSRR
vsupply vdd 0 dc {vdd} ac 1
vground vss 0 0
vmeter vdd ldo_supply 0

* standby pulse
vstandby standby_drive 0 pwl(0 0 60u 0 60.00005u {vdd} 140u {vdd} 140.00005u 0)
Xstandby_source standby_drive lp vss sky130_fd_pr__res_high_po_1p41 l=7.5

xbias vdd vss lp vref nbias icp_ref bias_gen
xldo ldo_supply vss vref nbias lp vout ldo

* pump reference diode on icp_ref
Xpump_switch pump_source vss vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xpump_diode icp_ref icp_ref pump_source vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* 2.5 mA sink, on at 20 us and off at 40 us, on for the AC point
vload_supply load_supply 0 {vdd}
iload_reference load_supply load_gate 21.7u
Xload_diode load_gate load_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vload_meter load_drain load_sink 0
Xload load_sink load_gate vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=31.9 as=31.9 pd=219 ps=219
vstep step_drive 0 dc {vdd} pwl(0 0 20u 0 20.00005u {vdd} 40u {vdd} 40.00005u 0)
Xstep_source step_drive step vss sky130_fd_pr__res_high_po_1p41 l=7.5
Xswitch vout step load_drain vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.5 as=6.5 pd=50 ps=50
Xrail_wire vout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* core current before standby and from the wake, 1.9 mA through a kit resistor
* The core draws nothing in standby, so the rail's only load there is leakage.
vwake wake_drive 0 pwl(0 0 45u 0 45.00005u {vdd} 60u {vdd} 60.00005u 0 140u 0 140.00005u {vdd})
Xwake_source wake_drive wake vss sky130_fd_pr__res_high_po_1p41 l=7.5
Xcore_switch vout wake core vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.5 as=6.5 pd=50 ps=50
Xcore1 core vss vss sky130_fd_pr__res_high_po_1p41 l=2.327 $ two 526 Ohm strips, whose contacts double each one
Xcore2 core vss vss sky130_fd_pr__res_high_po_1p41 l=2.327

.control
set num_threads=1
option method=trap
echo "ldo: supply rejection at 2.5 mA"
ac dec 20 1k 100meg
meas ac rail_gain_db find vdb(vout) at=1meg
let psrr_1mhz_db = -rail_gain_db
echo "psrr_1mhz_db = $&psrr_1mhz_db"

echo "ldo: load step, standby and wake into the core current"
tran 5n 160u 0 5n
meas tran vout_0ma_v find v(vout) at=19.5u
meas tran vout_2p5ma_v find v(vout) at=39.5u
meas tran load_a find i(vload_meter) at=39.5u
meas tran low_v min v(vout) from=20u to=25u
meas tran high_v max v(vout) from=40u to=45u
meas tran supply_a avg i(vmeter) from=18u to=19.5u
meas tran lp_supply_a avg i(vmeter) from=135u to=140u
meas tran lp_bias_a avg i(vsupply) from=135u to=140u
meas tran vout_lp_v find v(vout) at=139.9u
meas tran vout_lp_early_v find v(vout) at=120u
let step_error = abs(v(vout)/vout_2p5ma_v - 1)
meas tran step_settle when step_error=0.01 cross=last from=20u to=39u
let release_error = abs(v(vout)/vout_0ma_v - 1)
meas tran release_settle when release_error=0.01 cross=last from=40u to=44.9u
meas tran vout_awake_v avg v(vout) from=158u to=160u
meas tran awake_supply_a avg i(vmeter) from=158u to=160u
meas tran vout_wake_0p2_v find v(vout) at=140.2u
meas tran vout_wake_1_v find v(vout) at=141u
meas tran vout_wake_3_v find v(vout) at=143u
meas tran wake_high_v max v(vout) from=140.2u to=160u
meas tran wake_low_v min v(vout) from=140u to=143u
meas tran quiet_before_v find v(xldo.vref_quiet) at=59.9u
meas tran vout_before_v find v(vout) at=59.9u
meas tran quiet_asleep_v find v(xldo.vref_quiet) at=139.9u
meas tran quiet_high_v max v(xldo.vref_quiet) from=60u to=160u
meas tran quiet_low_v min v(xldo.vref_quiet) from=60u to=160u
let wake_error = abs(v(vout)/vout_awake_v - 1)
meas tran wake_settle when wake_error=0.01 cross=last from=140u to=160u

* convert to bench units
let undershoot_mv = 1e3*(vout_0ma_v - low_v)
let overshoot_mv = 1e3*(high_v - vout_2p5ma_v)
let step_settle_us = 1e6*(step_settle - 20u)
let release_settle_us = 1e6*(release_settle - 40u)
let wake_us = 1e6*(wake_settle - 140u)
let wake_0p2_mv = 1e3*(vout_wake_0p2_v - vout_awake_v)
let wake_1_mv = 1e3*(vout_wake_1_v - vout_awake_v)
let wake_3_mv = 1e3*(vout_wake_3_v - vout_awake_v)
let wake_overshoot_mv = 1e3*(wake_high_v - vout_awake_v)
let wake_dip_mv = 1e3*(vout_awake_v - wake_low_v)
let awake_supply_ma = 1e3*awake_supply_a
let filter_rise_mv = 1e3*(quiet_high_v - quiet_before_v)
let filter_fall_mv = 1e3*(quiet_before_v - quiet_low_v)
let filter_asleep_mv = 1e3*(quiet_asleep_v - quiet_before_v)
let supply_ua = 1e6*supply_a
let load_ma = 1e3*load_a
let lp_supply_ua = 1e6*lp_supply_a
let lp_drift_mv_per_us = 1e3*(vout_lp_v - vout_lp_early_v)/19.9
let lp_total_ua = -1e6*lp_bias_a - lp_supply_ua

* print figures
echo "vout_0ma_v = $&vout_0ma_v"
echo "vout_2p5ma_v = $&vout_2p5ma_v"
echo "load_ma = $&load_ma"
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "step_settle_us = $&step_settle_us"
echo "release_settle_us = $&release_settle_us"
echo "supply_ua = $&supply_ua"
echo "lp_supply_ua = $&lp_supply_ua"
echo "lp_bias_ua = $&lp_total_ua"
echo "vout_lp_v = $&vout_lp_v"
echo "lp_drift_mv_per_us = $&lp_drift_mv_per_us"
echo "vout_awake_v = $&vout_awake_v"
echo "awake_supply_ma = $&awake_supply_ma"
echo "wake_us = $&wake_us"
echo "wake_0p2_mv = $&wake_0p2_mv"
echo "wake_1_mv = $&wake_1_mv"
echo "wake_3_mv = $&wake_3_mv"
echo "wake_overshoot_mv = $&wake_overshoot_mv"
echo "wake_dip_mv = $&wake_dip_mv"
echo "filter_asleep_mv = $&filter_asleep_mv"
echo "filter_rise_mv = $&filter_rise_mv"
echo "filter_fall_mv = $&filter_fall_mv"
.endc
.end
