* VCO gate bias trim

.subckt vco_trim vdd vss vref en trim3 trim2 trim1 trim0 vtrim

* The DAC is rail based and leaves vref unconnected. Its current feeds a replica of MN, so the core
* current follows the code and not the corner's threshold.

* invert enable and code
Xenable_inverter_p enable_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xenable_inverter_n enable_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinverter3_p trim3_n trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinverter3_n trim3_n trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinverter2_p trim2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinverter2_n trim2_n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinverter1_p trim1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinverter1_n trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xinverter0_p trim0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinverter0_n trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* switch the rail to the branches
Xheader rail enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 10 mV drop at 240 uA

* Switches sit on the rail side because at ss and -40 C an NMOS switch beside the 0.86 V diode node
* has too little gate drive to turn on.
Xswitch3 branch3 trim3_n rail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the MSB current
Xswitch2 branch2 trim2_n rail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xswitch1 branch1 trim1_n rail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xswitch0 branch0 trim0_n rail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Branch currents, code 0 at 0.64 and code 15 at 1.29 of code 8. The DAC runs at an eighth of
* the core current so that on wake it can recharge the 1.6 pF coupling cap through Rbias.
Xbase rail vtrim vss sky130_fd_pr__res_xhigh_po_1p41 l=5.64 $ 115 uA
Xbranch3 branch3 vtrim vss sky130_fd_pr__res_xhigh_po_1p41 l=8.4 $ 66 uA
Xbranch2 branch2 vtrim vss sky130_fd_pr__res_xhigh_po_1p41 l=16.8 $ 33 uA
Xbranch1 branch1 vtrim vss sky130_fd_pr__res_xhigh_po_1p41 l=33.6 $ 16 uA
Xbranch0 branch0 vtrim vss sky130_fd_pr__res_xhigh_po_1p41 l=67.2 $ 8 uA

* replica of MN and its output
Xdiode vtrim vtrim vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 1/8 of MN
Xoff vtrim enable_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds MN off in standby
Xfilter vtrim vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, under 1 ns with the diode

.ends vco_trim
