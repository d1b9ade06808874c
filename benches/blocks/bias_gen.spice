Bias generator bench
.include header.spice
.include cells.spice

* supply ramp and standby pulse
.param ramp=1u standby_on=6u standby_off=10u
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vstandby standby_drive 0 pwl(0 0 {standby_on} 0 {standby_on+50p} {vdd} {standby_off} {vdd} {standby_off+50p} 0)
Xstandby_source standby_drive lp vss sky130_fd_pr__res_high_po_1p41 l=7.5

* full-current kick after wake
* A kit switch pulls the mirror gates to ground, which puts the bandgap in the high-current state
* that the whole IP's operating point can fall into, and then lets go.
.param kick_on=14u kick_off=16u
vkick kick_drive 0 pwl(0 0 {kick_on} 0 {kick_on+50p} {vdd} {kick_off} {vdd} {kick_off+50p} 0)
Xkick_source kick_drive kick vss sky130_fd_pr__res_high_po_1p41 l=7.5
Xkick xbias.gap_gate kick vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vground vss 0 0

xbias vdd vss lp vref nbias icp_ref bias_gen

* mirror gates on nbias and vref
Xnbias_load nbias vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
Xvref_load vref vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* unit mirror at 0.25 V
vunit_drain unit_drain 0 0.25
Xunit unit_drain nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pump reference diode and its gates on icp_ref
vpump pump_supply 0 pwl(0 0 {ramp} {vdd})
Xpump_switch pump_source vss pump_supply pump_supply sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xpump_diode icp_ref icp_ref pump_source pump_supply sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xpump_gates icp_ref pump_supply sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* loop filter R1, three Rx segments
iprobe 0 r1_top 10u
Xr1_a r1_top r1_b vss sky130_fd_pr__res_high_po_1p41 l=20.5
Xr1_b r1_b r1_c vss sky130_fd_pr__res_high_po_1p41 l=20.5
Xr1_c r1_c vss vss sky130_fd_pr__res_high_po_1p41 l=20.5

.control
set num_threads=1
option method=trap
echo "bias_gen: supply ramp, standby and wake"
tran 2n 22u 0 2n

* take settled values
meas tran vref_v find v(vref) at=5.5u
meas tran nbias_v find v(nbias) at=5.5u
meas tran icp_ref_a find i(vpump) at=5.5u
meas tran unit_a find i(vunit_drain) at=5.5u
meas tran supply_a avg i(vsupply) from=5u to=6u
meas tran lp_supply_a avg i(vsupply) from=9u to=10u
meas tran vref_lp_v find v(vref) at=9.9u
meas tran r1_v find v(r1_top) at=5.5u
meas tran vref_kick_v find v(vref) at=15.9u
meas tran vref_end_v find v(vref) at=21.9u

* find settling to 1 percent
let vref_error = abs(v(vref)/vref_v - 1)
let icp_error = abs(i(vpump)/icp_ref_a - 1)
let unit_error = abs(i(vunit_drain)/unit_a - 1)
meas tran vref_settle when vref_error=0.01 cross=last from=0 to=6u
meas tran icp_settle when icp_error=0.01 cross=last from=0 to=6u
meas tran unit_settle when unit_error=0.01 cross=last from=0 to=6u
meas tran icp_wake when icp_error=0.01 cross=last from=10u to=13u
meas tran unit_wake when unit_error=0.01 cross=last from=10u to=13u
meas tran vref_release when vref_error=0.01 cross=last from=16u to=22u

* convert to bench units
let settle = vector(3)
let settle[0] = vref_settle
let settle[1] = icp_settle
let settle[2] = unit_settle
let startup_us = 1e6*vecmax(settle)
let wake = vector(2)
let wake[0] = icp_wake
let wake[1] = unit_wake
let wake_us = 1e6*(vecmax(wake) - 10u)
let kick_recover_us = 1e6*(vref_release - 16u)
let icp_ref_ua = -1e6*icp_ref_a
let unit_ua = -1e6*unit_a
let supply_ua = -1e6*supply_a
let lp_supply_ua = -1e6*lp_supply_a
let r1_kohm = r1_v/10u/1e3
let icp_r1_v = 10*icp_ref_ua*1e-6*r1_kohm*1e3

* print figures
echo "vref_v = $&vref_v"
echo "vref_lp_v = $&vref_lp_v"
echo "icp_ref_ua = $&icp_ref_ua"
echo "nbias_v = $&nbias_v"
echo "unit_ua = $&unit_ua"
echo "startup_us = $&startup_us"
echo "wake_us = $&wake_us"
echo "supply_ua = $&supply_ua"
echo "lp_supply_ua = $&lp_supply_ua"
echo "r1_kohm = $&r1_kohm"
echo "icp_r1_v = $&icp_r1_v"
echo "vref_kick_v = $&vref_kick_v"
echo "vref_end_v = $&vref_end_v"
echo "kick_recover_us = $&kick_recover_us"
.endc
.end
