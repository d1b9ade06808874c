Divider release on the reference edge
.include header.spice
.include cells.spice
.option method=trap
.param delay=0

* supplies
vsupply vdd 0 {vdd}
vretime vdd vdd_retime 0
vchain vdd vdd_chain 0
vmatch vdd vdd_match 0

* stand in for bias_gen, five unit mirrors
ibias vdd nbias 100u
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.19 as=3.19 pd=25.74 ps=25.74

* controls with real edges and source impedance
* The reference and the request move earlier by the swept delay, and the tank and the enable stay,
* because the prescaler takes its phase from the tank at the enable: a tank moved with its enable
* can start the prescaler a whole tank cycle off, so that two delays a cycle apart give one phase.
ven en_source 0 pwl 0 0 1n 0 1.05n {vdd}
xren en_source en 0 sky130_fd_pr__res_high_po_0p35 l=1
* The retimer's enable has a resistor of its own, so that its gate does not move the prescaler's
* start, which follows the enable edge.
xren_retime en_source retime_en 0 sky130_fd_pr__res_high_po_0p35 l=1
vrequest request_source 0 pwl 0 0 {12n - delay} 0 {12.05n - delay} {vdd}
xrrequest request_source rst_req_n 0 sky130_fd_pr__res_high_po_0p35 l=1
vref ref_source 0 pulse(0 {vdd} {2n - delay} 50p 50p 3.95n 8n)
xrref ref_source ref 0 sky130_fd_pr__res_high_po_0p35 l=1

* tank stand in
vtank_p tank_p 0 sin(0.5 0.35 4e9)
vtank_n tank_n 0 sin(0.5 -0.35 4e9)
xrtank_p tank_p p 0 sky130_fd_pr__res_high_po_2p85 l=1.5
xrtank_n tank_n n 0 sky130_fd_pr__res_high_po_2p85 l=1.5

* retimer and matched reference path with their loads
xretime vdd_retime 0 retime_en ref rst_req_n ref_out rst_out_n pfd_rst_n ref_retime
xwire_ref_out ref_out 0 sky130_fd_pr__cap_mim_m3_1 w=0.95 l=0.95
xmatch vdd_match 0 ref_out ref_pfd ref_match
xpfd_early_reset pfd_rst_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xpfd_ref ref_pfd 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xpfd_reset rst_out_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9

* feedback chain released by the retimer
xdiv vdd_chain 0 nbias en p n half_p half_n cml_div2
xfeed vdd_chain 0 nbias en half_p half_n half cml2cmos
xsync vdd_chain 0 half rst_out_n first_rst_n release_sync
xwire_first_rst first_rst_n 0 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8
xstage1 vdd_chain 0 half first_rst_n q1 tspc_div2
xstage2 vdd_chain 0 q1 rst_out_n q2 tspc_div2
xstage3 vdd_chain 0 q2 rst_out_n q3 tspc_div2
xstage4 vdd_chain 0 q3 rst_out_n fb tspc_div2_pfd
xstage5 vdd_chain 0 fb rst_out_n fb_count tspc_div2
xwire_half half 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwire_q1 q1 0 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8
xwire_q2 q2 0 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8
xwire_q3 q3 0 sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8
xwire_fb fb 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xlogic fb_count 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

.control
set num_threads=1
let worst_late = -1
let worst_early = 1

* sweep the reference against the tank and prescaler over one prescaler cycle
foreach shift 0 62p 125p 188p 250p 312p 375p 438p
  alterparam delay=$shift
  reset
  tran 2p 22n 0 5p
  meas tran supply avg v(vdd) from=4n to=12n
  let half_supply = supply/2
  meas tran ref_edge when v(ref)=$&half_supply rise=1 td=12n
  meas tran ref_out_edge when v(ref_out)=$&half_supply rise=1 td=12n
  meas tran release_edge when v(rst_out_n)=$&half_supply rise=1 td=12n
  meas tran ref_pfd_edge when v(ref_pfd)=$&half_supply rise=1 td=12n
  meas tran fb_edge when v(fb)=$&half_supply rise=1 td=12n
  meas tran pfd_release when v(pfd_rst_n)=$&half_supply rise=1 td=12n
  let skew = release_edge - ref_out_edge
  let pfd_lead = ref_pfd_edge - pfd_release
  echo "pfd_release_lead_$shift = $&pfd_lead"
  let first_edge = fb_edge - ref_out_edge
  echo "release_skew_$shift = $&skew"
  echo "first_fb_after_ref_$shift = $&first_edge"

  * error of the first feedback edge against the reference at the PFD
  let first_error = fb_edge - ref_pfd_edge
  echo "first_edge_error_$shift = $&first_error"
  if first_error > worst_late
    let worst_late = first_error
  end
  if first_error < worst_early
    let worst_early = first_error
  end

  * time from the first stage's release to its next rising clock
  meas tran first_release when v(first_rst_n)=$&half_supply rise=1 td=12n
  meas tran first_clock when v(half)=$&half_supply rise=1 td=$&first_release
  let first_margin = first_clock - first_release
  echo "first_stage_margin_$shift = $&first_margin"

  * first period of the first stage, which a release inside its clock's high half would cut
  meas tran q1_first when v(q1)=$&half_supply rise=1 td=12n
  meas tran q1_second when v(q1)=$&half_supply rise=2 td=12n
  let q1_period = q1_second - q1_first
  echo "first_stage_first_period_$shift = $&q1_period"
end

* worst first-edge errors over the phases, latest and earliest
echo "first_edge_error_latest = $&worst_late"
echo "first_edge_error_earliest = $&worst_early"
let worst_size = max(abs(worst_late), abs(worst_early))
echo "first_edge_error_worst = $&worst_size"

* bound the errors at the phases between the swept ones
* Every phase's error lies within one prescaler cycle (0.5 ns at the 4 GHz tank) above the least, so
* the least plus a cycle bounds the latest and the largest less a cycle the earliest.
let cycle = 0.5n
let late_bound = worst_early + cycle
let early_bound = worst_late - cycle
echo "first_edge_error_late_bound = $&late_bound"
echo "first_edge_error_early_bound = $&early_bound"

* retimer and matched path delays and supply currents from the last run
let ref_delay = ref_out_edge - ref_edge
echo "ref_out_delay = $&ref_delay"
let match_delay = ref_pfd_edge - ref_out_edge
echo "ref_match_delay = $&match_delay"
meas tran i_ref_retime avg i(vretime) from=4n to=20n
echo "supply_ref_retime = $&i_ref_retime"
meas tran i_ref_match avg i(vmatch) from=4n to=20n
echo "supply_ref_match = $&i_ref_match"
.endc
.end
