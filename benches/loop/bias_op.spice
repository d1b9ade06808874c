hilpll bias and rail start-up
.include header.spice
.include cells.spice
.include settings.spice

* supply ramp and standby held low
vsupply vdd 0 pwl(0 0 1u {vdd})
vcode_lo code_lo 0 0
xbias_lp code_lo bias_lp 0 sky130_fd_pr__res_high_po_0p35 l=2

* bias and rail with the pump reference diode and the core current as loads
xbias vdd 0 bias_lp vref nbias icp_ref bias_gen
xldo vdd 0 vref nbias bias_lp vdd_vco ldo
xpump_reference icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xcore_load vdd_vco 0 0 sky130_fd_pr__res_high_po_5p73 l=9

.options method=trap
.tran 10n 5u

.control
set num_threads=1
run
set filetype=ascii
write bias_op.raw
.endc
.end
