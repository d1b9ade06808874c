* CML divide by two

.subckt cml_div2 vdd vss nbias en inp inn outp outn

* couple from tank
Xcouple_p inp clock_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, 6x two clock gates
Xcouple_n inn clock_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, 6x two clock gates
Xbias_p clock_p common vss sky130_fd_pr__res_xhigh_po_0p35 l=6 $ 44 kOhm, corner 36 MHz
Xbias_n clock_n common vss sky130_fd_pr__res_xhigh_po_0p35 l=6 $ 44 kOhm, corner 36 MHz

* set clock common mode
Xdivider_top vdd common vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ common mode 0.56 vdd
Xdivider_bottom common divider_foot vss sky130_fd_pr__res_xhigh_po_0p35 l=9 $ 15 uA
Xswitch divider_foot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off in standby

* master latch, tracks while clock_p is high
Xmaster_track master_source clock_p master_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87  $ switch at 0.3 V swing
Xmaster_hold master_keep clock_n master_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87  $ switch at 0.3 V swing
Xmaster_in_p master_n outn master_source vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.0875 as=1.0875 pd=8.37 ps=8.37  $ steers 0.5 mA
Xmaster_in_n master_p outp master_source vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.0875 as=1.0875 pd=8.37 ps=8.37  $ steers 0.5 mA
Xmaster_keep_p master_n master_p master_keep vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.0875 as=1.0875 pd=8.37 ps=8.37  $ loop gain above 2
Xmaster_keep_n master_p master_n master_keep vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.0875 as=1.0875 pd=8.37 ps=8.37  $ loop gain above 2
Xmaster_load_p vdd master_p vss sky130_fd_pr__res_high_po_2p85 l=7.5 $ 1 kOhm, 0.5 V swing
Xmaster_load_n vdd master_n vss sky130_fd_pr__res_high_po_2p85 l=7.5 $ 1 kOhm, 0.5 V swing
Xmaster_enable master_tail en master_bottom vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87  $ 25 mV drop
Xmaster_current master_bottom nbias vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54  $ 25 units, 0.5 mA

* slave latch, tracks while clock_n is high
Xslave_track slave_source clock_n slave_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87  $ switch at 0.3 V swing
Xslave_hold slave_keep clock_p slave_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87  $ switch at 0.3 V swing
Xslave_in_p outn master_p slave_source vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.0875 as=1.0875 pd=8.37 ps=8.37  $ steers 0.5 mA
Xslave_in_n outp master_n slave_source vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.0875 as=1.0875 pd=8.37 ps=8.37  $ steers 0.5 mA
Xslave_keep_p outn outp slave_keep vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.0875 as=1.0875 pd=8.37 ps=8.37  $ loop gain above 2
Xslave_keep_n outp outn slave_keep vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.0875 as=1.0875 pd=8.37 ps=8.37  $ loop gain above 2
Xslave_load_p vdd outp vss sky130_fd_pr__res_high_po_2p85 l=7.5 $ 1 kOhm, 0.5 V swing
Xslave_load_n vdd outn vss sky130_fd_pr__res_high_po_2p85 l=7.5 $ 1 kOhm, 0.5 V swing
Xslave_enable slave_tail en slave_bottom vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87  $ 25 mV drop
Xslave_current slave_bottom nbias vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54  $ 25 units, 0.5 mA

.ends cml_div2
