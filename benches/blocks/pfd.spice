PFD reset pulse, output skew and gain near zero phase
.include header.spice
.include cells.spice
.option method=trap
.param period=8n edge=80p lag=5p

vsupply vdd 0 {vdd}

* reference and feedback edges through kit resistors
vref_src ref_src 0 pulse(0 {vdd} 2n {edge} {edge} {period/2-edge} {period})
vfb_src fb_src 0 pulse(0 {vdd} 2n {edge} {edge} {period/2-edge} {period})
vlag_src lag_src 0 pulse(0 {vdd} {2n+lag} {edge} {edge} {period/2-edge} {period})
xref_drive ref_src ref 0 sky130_fd_pr__res_high_po_0p35 l=1
xfb_drive fb_src fb 0 sky130_fd_pr__res_high_po_0p35 l=1
xref_lagged_drive ref_src ref_lagged 0 sky130_fd_pr__res_high_po_0p35 l=1
xlag_drive lag_src fb_lagged 0 sky130_fd_pr__res_high_po_0p35 l=1
xref_held_drive ref_src ref_held 0 sky130_fd_pr__res_high_po_0p35 l=1
xfb_held_drive fb_src fb_held 0 sky130_fd_pr__res_high_po_0p35 l=1

* held controls
vhigh high_src 0 {vdd}
vlow low_src 0 0
xhigh high_src high 0 sky130_fd_pr__res_high_po_0p35 l=1
xlow low_src low 0 sky130_fd_pr__res_high_po_0p35 l=1

* pump references
xbias_aligned vdd 0 low vref_aligned nbias_aligned icp_aligned bias_gen
xbias_lagged vdd 0 low vref_lagged nbias_lagged icp_lagged bias_gen
xbias_held vdd 0 low vref_held nbias_held icp_held bias_gen

* aligned edges
xpfd_aligned vdd 0 ref fb high up upb dn dnb pfd
xpump_aligned vdd 0 icp_aligned high low up upb dn dnb vcp_aligned charge_pump
xfilter_aligned 0 vcp_aligned vctrl_aligned loop_filter
xvaractor_aligned vctrl_aligned 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* feedback 5 ps late
xpfd_lagged vdd 0 ref_lagged fb_lagged high up_lagged upb_lagged dn_lagged dnb_lagged pfd
xpump_lagged vdd 0 icp_lagged high low up_lagged upb_lagged dn_lagged dnb_lagged vcp_lagged charge_pump
xfilter_lagged 0 vcp_lagged vctrl_lagged loop_filter
xvaractor_lagged vctrl_lagged 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* held in reset
xpfd_held vdd 0 ref_held fb_held low up_held upb_held dn_held dnb_held pfd
xpump_held vdd 0 icp_held high low up_held upb_held dn_held dnb_held vcp_held charge_pump
xfilter_held 0 vcp_held vctrl_held loop_filter
xvaractor_held vctrl_held 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

.ic v(vcp_aligned)=0.9 v(xfilter_aligned.zero)=0.9 v(vctrl_aligned)=0.9
.ic v(vcp_lagged)=0.9 v(xfilter_lagged.zero)=0.9 v(vctrl_lagged)=0.9
.ic v(vcp_held)=0.9 v(xfilter_held.zero)=0.9 v(vctrl_held)=0.9

.control
set num_threads=1
tran 5p 34n 0 20p

* measure in the fourth cycle
let half = 0.5 * v(vdd)[0]
meas tran up_width trig v(up) val=$&half rise=4 targ v(up) val=$&half fall=4
meas tran dn_width trig v(dn) val=$&half rise=4 targ v(dn) val=$&half fall=4
meas tran up_skew trig v(up) val=$&half rise=4 targ v(upb) val=$&half fall=4
meas tran dn_skew trig v(dn) val=$&half rise=4 targ v(dnb) val=$&half fall=4
meas tran lag_up_width trig v(up_lagged) val=$&half rise=4 targ v(up_lagged) val=$&half fall=4
meas tran lag_dn_width trig v(dn_lagged) val=$&half rise=4 targ v(dn_lagged) val=$&half fall=4
meas tran held_up_max max v(up_held) from=2n to=34n
meas tran held_dn_max max v(dn_held) from=2n to=34n

* report
let reset_pulse = 0.5e12 * (up_width + dn_width - abs(up_width - dn_width))
let skew_up = 1e12 * up_skew
let skew_dn = 1e12 * dn_skew
let gain = (lag_up_width - lag_dn_width) / 5e-12
let held = 0.5 * (held_up_max + held_dn_max + abs(held_up_max - held_dn_max))
echo "reset_pulse_ps = $&reset_pulse"
echo "up_complement_skew_ps = $&skew_up"
echo "dn_complement_skew_ps = $&skew_dn"
echo "gain_at_5ps = $&gain"
echo "held_output_max_v = $&held"
.endc
.end
