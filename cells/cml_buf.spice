* CML buffer

.subckt cml_buf vdd vss nbias en inp inn outp outn

* couple from tank
Xcouple_p inp gate_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, 12x the pair gate
Xcouple_n inn gate_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, 12x the pair gate
Xbias_p gate_p common vss sky130_fd_pr__res_xhigh_po_0p35 l=6 $ 44 kOhm, corner 36 MHz
Xbias_n gate_n common vss sky130_fd_pr__res_xhigh_po_0p35 l=6 $ 44 kOhm, corner 36 MHz

* set input common mode
Xdivider_top vdd common vss sky130_fd_pr__res_xhigh_po_0p35 l=4 $ common mode 0.75 vdd
Xdivider_bottom common divider_foot vss sky130_fd_pr__res_xhigh_po_0p35 l=12 $ 15 uA
Xswitch divider_foot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off in standby

* switch the current
Xpair_p outn gate_p source vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87  $ full steering at 0.3 V swing
Xpair_n outp gate_n source vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87  $ full steering at 0.3 V swing
Xload_p vdd outp vss sky130_fd_pr__res_high_po_2p85 l=9.5 $ 1.25 kOhm, 0.5 V swing
Xload_n vdd outn vss sky130_fd_pr__res_high_po_2p85 l=9.5 $ 1.25 kOhm, 0.5 V swing
Xenable source en tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87  $ 20 mV drop
Xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=20 ad=12.18 as=12.18 pd=90.09 ps=90.09  $ 20 units, 0.4 mA

.ends cml_buf
