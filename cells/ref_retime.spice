* Reference release retimer

.subckt ref_retime vdd vss en ref rst_req_n ref_out rst_out_n pfd_rst_n

* The PFD is released on the falling reference edge and the dividers on the next rising edge, so the
* PFD's reference flop is out of reset half a period before the edge it must catch.

* invert the divider enable
Xstandby_up standby en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static, as invert_up
Xstandby_down standby en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static, as invert_down

* inverted reference for the falling-edge stage
* With en low refb can only rise, so it rests high and the falling-edge stage stops. The enable
* device is placed at the ground end to leave the load and rising edge of refb, which releases the
* PFD, as they were.
Xinvert_up refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives three clock gates
Xinvert_down refb ref invert_foot vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives three clock gates
Xinvert_enable invert_foot en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ three times invert_down, so refb falls a third slower at most

* sample the request on the falling reference edge
* With en low early_first is held high whatever the request, so early_second is discharged and
* pfd_rst_n stays low.
Xearly_first_up_d early_first_mid rst_req_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as first
Xearly_first_up_clk early_first refb early_first_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as first
Xearly_first_down early_first rst_req_n early_first_foot vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as first
Xearly_first_down_enable early_first_foot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off in standby, twice the request device
Xearly_first_standby early_first en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, because load on early_first speeds the PFD's reset edge
Xearly_second_up early_second refb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as second
Xearly_second_down_first early_second early_first early_second_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as second
Xearly_second_down_clk early_second_mid refb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as second
Xearly_third_up early_held early_second vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as third
Xearly_third_down_clk early_held refb early_third_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as third
Xearly_third_down_second early_third_mid early_second vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as third
Xearly_out_up pfd_rst_n early_held vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ PFD reset gates and the next stage
Xearly_out_down pfd_rst_n early_held vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ PFD reset gates and the next stage

* sample the released PFD reset on the rising edge
Xfirst_up_d first_mid pfd_rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
Xfirst_up_clk first ref first_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
Xfirst_down first pfd_rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum

* evaluate on rising reference
* With en low first is high and the precharge is off, so second stays low, held high and
* rst_out_n low.
Xsecond_up second ref second_head vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge in half a cycle
Xsecond_up_enable second_head standby vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ at the supply end, which leaves second's load
Xsecond_down_first second first second_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
Xsecond_down_clk second_mid ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series

* hold the retimed level
Xthird_up held second vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ drives output inverter
Xthird_down_clk held ref third_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ two in series
Xthird_down_second third_mid second vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ two in series
Xout_up rst_out_n held vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 40 fF of reset gates
Xout_down rst_out_n held vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 40 fF of reset gates

* replica of the clock to output path
* The device that matches third_down_second takes the divider enable, which sits at the supply
* whenever the release can come. Low in standby, it holds the replica precharged and ref_out low.
Xreplica_up replica ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as third_up
Xreplica_down_clk replica ref replica_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as third_down_clk
Xreplica_down_enable replica_mid en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as third_down_second, on when enabled
Xreplica_out_up ref_out replica vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as out_up
Xreplica_out_down ref_out replica vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as out_down

.ends ref_retime
