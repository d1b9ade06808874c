* Divider release synchroniser

.subckt release_sync vdd vss clk rst_n q

* The first TSPC stage evaluates for as long as its clock is high, so a release that reaches it in
* the high half of a 2 GHz cycle toggles it at once and cuts that cycle short. Its release is
* therefore passed on the falling prescaler edge by a static flop that clears at once in reset. The
* flop's loops regenerate, so a release that meets the falling edge still resolves within the low
* half, except in about 1 ps of the cycle at ss_hot and 4.5 GHz.

* local clock, one small gate on the prescaler's output
Xclock_in_up clock_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 fF on the prescaler's output
Xclock_in_down clock_b clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 5 fF on the prescaler's output
Xclock_out_up clock clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives four clock gates
Xclock_out_down clock clock_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives four clock gates

* master, set while the clock is high once released
Xmaster_set_clk master_b clock master_set_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
Xmaster_set_rst master_set_mid rst_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
Xmaster_clear master_b rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ clears in reset, no path to fight
Xmaster_up master master_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 6 um of keeper and slave gates
Xmaster_down master master_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 6 um of keeper and slave gates

* hold the master while the clock is low
Xmaster_keep_up master_keep_top master vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regenerates a late release within the low half
Xmaster_keep_up_clk master_b clock master_keep_top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regenerates a late release within the low half
Xmaster_keep_down_clk master_b clock_b master_keep_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regenerates a late release within the low half
Xmaster_keep_down master_keep_mid master master_keep_bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regenerates a late release within the low half
Xmaster_keep_down_rst master_keep_bottom rst_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regenerates a late release within the low half

* slave, follows the master while the clock is low
Xslave_in_up slave_in_top master vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series
Xslave_in_up_clk slave_b clock slave_in_top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series
Xslave_in_down_clk slave_b clock_b slave_in_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series, the release path
Xslave_in_down slave_in_mid master vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series, the release path
Xslave_clear slave_b rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ clears in reset, no path to fight

* drive the first stage's reset, 87 to 134 ps after the falling edge over the corners
Xout_up q slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 8 fF of reset gates and wire
Xout_down q slave_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 8 fF of reset gates and wire

* hold the slave while the clock is high
Xslave_keep_up slave_keep_top q vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum keeper
Xslave_keep_up_clk slave_b clock_b slave_keep_top vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum keeper
Xslave_keep_down_clk slave_b clock slave_keep_mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum keeper
Xslave_keep_down slave_keep_mid q slave_keep_bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum keeper
Xslave_keep_down_rst slave_keep_bottom rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ let go in reset

.ends release_sync
