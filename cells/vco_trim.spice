* VCO gate bias trim

.subckt vco_trim vdd vss rail en trim3 trim2 trim1 trim0 vtrim

* The DAC's current comes from the 1.0 V rail, so the 1.8 V supply reaches vtrim only through the
* LDO. It feeds a replica built of MN's own finger, so the core current follows the code and not
* the corner's threshold.

* invert enable, gate code with enable
Xenable_inverter_p enable_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum size
Xenable_inverter_n enable_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xnand3_pa select3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, one size for every gate
Xnand3_pb select3 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand3_na select3 trim3 stack3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand3_nb stack3 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand2_pa select2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand2_pb select2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand2_na select2 trim2 stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand2_nb stack2 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand1_pa select1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand1_pb select1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand1_na select1 trim1 stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand1_nb stack1 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand0_pa select0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand0_pb select0 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand0_na select0 trim0 stack0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnand0_nb stack0 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Switches from the rail are low-threshold, because a regular PMOS has about 0.9 V of threshold at
* ss and -40 C and only the rail's 1.0 V of drive. Each takes 16 to 26 % of its branch's 0.1 to
* 0.19 V, which the resistors' lengths allow for.
Xswitch_base base enable_n rail rail sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=10.44 pd=68.64 ps=77.48 $ carries the base current
Xswitch3 branch3 select3 rail rail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=5.8 pd=34.32 ps=43.16 $ carries the MSB current
Xswitch2 branch2 select2 rail rail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ half the MSB's
Xswitch1 branch1 select1 rail rail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a quarter
Xswitch0 branch0 select0 rail rail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ an eighth

* Branch currents at tt with code 8's vtrim. The DAC gives code 0 at 0.73 and code 15 at 1.21 of
* code 8. Only about 0.15 V lies across a branch, so vtrim follows the rail at about 0.4 V/V.
Xbase base vtrim vss sky130_fd_pr__res_high_po_1p41 l=2.1 $ 174 uA, code 8 gives 1.79 mA in the core at tt
Xbranch3 branch3 vtrim vss sky130_fd_pr__res_high_po_1p41 l=3.7 $ 111 uA
Xbranch2 branch2 vtrim vss sky130_fd_pr__res_high_po_1p41 l=7.4 $ 55 uA
Xbranch1 branch1 vtrim vss sky130_fd_pr__res_high_po_1p41 l=14.8 $ 28 uA
Xbranch0 branch0 vtrim vss sky130_fd_pr__res_high_po_1p41 l=29.6 $ 14 uA

* replica of MN, two of its sixteen fingers
Xdiode1 vtrim vtrim vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ MN's finger
Xdiode2 vtrim vtrim vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ MN's finger
Xoff vtrim enable_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds MN off in standby
Xfilter vtrim vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, under 1 ns with the diode

.ends vco_trim
