* Phase-frequency detector
.subckt pfd vdd vss ref fb rst_n up upb dn dnb

* reference flop
xref_flop vdd vss ref reset reset_n ref_q pfd_flop

* feedback flop
xfb_flop vdd vss fb reset reset_n fb_q pfd_flop

* detect both high
xboth_p1 both_n ref_q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the reset gate
xboth_p2 both_n fb_q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as both_p1
xboth_n1 both_n ref_q both_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked, twice the inverter width
xboth_n2 both_mid fb_q vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked

* merge with rst_n
xreset_p1 reset both_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fans out to both flops
xreset_p2 reset rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as reset_p1
xreset_n1 reset both_n reset_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked
xreset_n2 reset_mid rst_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked
xresetb_p reset_n reset vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives both slave latches
xresetb_n reset_n reset vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the p width

* up drivers
xup_out vdd vss ref_q up upb pfd_driver

* down drivers
xdn_out vdd vss fb_q dn dnb pfd_driver
.ends pfd

* resettable flop with D high
.subckt pfd_flop vdd vss clk reset reset_n q

* arm while the clock is low
xarm_p1 arm_mid clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR of clk and reset
xarm_p2 arm reset arm_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off the reset path, small
xarm_n1 arm clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xarm_n2 arm reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* master latch
xm_p1 m_mid reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR, reset clears it
xm_p2 m m_b m_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off the reset path, small
xm_n1 m reset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears m quickly
xm_n2 m m_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xmb_p1 mb_mid arm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR, arm sets it
xmb_p2 m_b m mb_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on m
xmb_n1 m_b arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmb_n2 m_b m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* set on the rising clock
xset_p1 set_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND of clk and armed master
xset_p2 set_n m vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as set_p1
xset_n1 set_n clk set_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked
xset_n2 set_mid m vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stacked

* slave latch
xq_p1 q set_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NAND, drives the output stage
xq_p2 q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as q_p1
xq_n1 q set_n q_mid vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stacked, fast fall ends the pulse
xq_n2 q_mid q_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stacked
xqb_p1 q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND, reset_n clears q
xqb_p2 q_b reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset input, fast
xqb_n1 q_b q qb_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked
xqb_n2 qb_mid reset_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked
.ends pfd_flop

* matched true and complement outputs
.subckt pfd_driver vdd vss q out out_b

* split into two equal paths
xsplit_p q_inv q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter path
xsplit_n q_inv q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the p width
xpass_p q_pass vss q vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate matches the inverter delay
xpass_n q_pass vdd q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the p width

* drive the pump switches
xout_p out q_inv vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pump switch gates and wire
xout_n out q_inv vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the p width
xoutb_p out_b q_pass vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as out_p
xoutb_n out_b q_pass vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the p width
.ends pfd_driver
