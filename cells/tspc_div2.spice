* TSPC divide by two

.subckt tspc_div2 vdd vss clk rst_n q

* The clock is buffered because the TSPC's clock load changes with its state, so unbuffered it would
* delay every other edge of the stage before it (5 ps peak to peak at the PFD's feedback input).
Xclock_in_up clock_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small input load
Xclock_in_down clock_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small input load
Xclock_out_up clock clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives four clock gates
Xclock_out_down clock clock_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives four clock gates

* sample the state
Xfirst_up_d first_mid state vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ two in series
Xfirst_up_clk first clock first_mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ two in series
Xfirst_down first state vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum

* evaluate on rising clock
Xsecond_up second clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge in half a cycle
Xsecond_down_first second first second_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ two in series
Xsecond_down_clk second_mid clock vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ two in series

* toggle the state
Xthird_up state second vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ drives output inverter
Xthird_down_clk state clock third_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ three in series
Xthird_down_second third_mid second third_bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ three in series
Xthird_down_reset third_bottom rst_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ three in series
Xreset_up state rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds state high in reset

* buffer the output
Xout_up q state vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ drives next clock input
Xout_down q state vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ drives next clock input

.ends tspc_div2

* TSPC divide by two that drives the PFD
* The PFD's flops fire above mid-supply, so a slow input edge reads late. The plain stage's 120 ps
* edge against the reference's 53 ps set the loop 15 ps further off than the pump's own offset, so
* this stage drives the PFD's feedback input as ref_retime drives its reference input.
.subckt tspc_div2_pfd vdd vss clk rst_n q

* The clock is buffered because the TSPC's clock load changes with its state, so unbuffered it would
* delay every other edge of the stage before it (5 ps peak to peak at the PFD's feedback input).
Xclock_in_up clock_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small input load
Xclock_in_down clock_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small input load
Xclock_out_up clock clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives four clock gates
Xclock_out_down clock clock_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives four clock gates

* sample the state
Xfirst_up_d first_mid state vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ two in series
Xfirst_up_clk first clock first_mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ two in series
Xfirst_down first state vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum

* evaluate on rising clock
Xsecond_up second clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge in half a cycle
Xsecond_down_first second first second_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ two in series
Xsecond_down_clk second_mid clock vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ two in series

* toggle the state
Xthird_up state second vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ drives output inverter
Xthird_down_clk state clock third_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ three in series
Xthird_down_second third_mid second third_bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ three in series
Xthird_down_reset third_bottom rst_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ three in series
Xreset_up state rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds state high in reset

* buffer the output
Xout_up q state vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as ref_retime's output, PFD and counter stage
Xout_down q state vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as ref_retime's output, PFD and counter stage

.ends tspc_div2_pfd
