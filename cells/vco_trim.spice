* VCO gate bias trim

.subckt vco_trim vdd vss vref rail en trim3 trim2 trim1 trim0 vtrim

* A loop forces the filtered vref across a kit resistor, and cascoded copies of its current feed a
* replica built of MN's own finger. vtrim follows neither the rail nor the 1.8 V supply, and the
* core current follows the code rather than the corner's threshold.

* invert enable, gate code with enable
Xenable_inverter_p enable_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum size
Xenable_inverter_n enable_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum size
Xnand3_pa select3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, one size for every gate
Xnand3_pb select3 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, as above
Xnand3_na select3 trim3 stack3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, as above
Xnand3_nb stack3 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, as above
Xnand2_pa select2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, as above
Xnand2_pb select2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, as above
Xnand2_na select2 trim2 stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, as above
Xnand2_nb stack2 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, as above
Xnand1_pa select1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, as above
Xnand1_pb select1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, as above
Xnand1_na select1 trim1 stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, as above
Xnand1_nb stack1 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, as above
Xnand0_pa select0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, as above
Xnand0_pb select0 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, as above
Xnand0_na select0 trim0 stack0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, as above
Xnand0_nb stack0 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, as above

* filter vref
* The bandgap's 1.1 uV/rtHz would reach vtrim at a tenth, so the corner sits near 4 kHz. While the
* VCO is off the filter is tied to the rail, the LDO's buffered copy of vref, so the wake starts
* within the rail's error of vref and not from the filter's 40 us. Tying it to vref itself put
* 20 pF on the bandgap's output and slowed its power-up threefold.
Xfilter_res1 vref filter_mid vss sky130_fd_pr__res_xhigh_po_0p35 l=136 $ 1 MOhm
Xfilter_res2 filter_mid reference vss sky130_fd_pr__res_xhigh_po_0p35 l=136 $ 1 MOhm
Xfilter_cap reference vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, 4 kHz with 2 MOhm
Xtie_p rail en reference vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold, 1.0 V level
Xtie_n rail enable_n reference vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, 1.0 V level

* amplifier
* The loads are diodes, so the loop's second pole at the mirror's gate lies far above its first at
* the forced node, and the force device is a plain copy of the loop's load.
Xamp_ref mirror reference amp_source vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ low threshold for 1.0 V input, large for flicker
Xamp_fb load_fb forced amp_source vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ same as the reference side
Xamp_tail amp_source amp_foot vss sky130_fd_pr__res_high_po_1p41 l=24 $ 5.7 kOhm, about 63 uA, the force device at its set current
Xamp_enable amp_foot en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ switch
Xload_ref mirror mirror load_top_ref vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.35 nf=4 ad=0.812 as=1.218 pd=6.76 ps=10.14 $ four units, the force device's gain of 1.75 sets the loop's, and L 0.35 um as every copy
Xload_fb load_fb load_fb load_top_fb vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.35 nf=4 ad=0.812 as=1.218 pd=6.76 ps=10.14 $ four units
Xload_ref_switch load_top_ref enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ switch, 2 um a unit as on every copy, 10 to 20 mV
Xload_fb_switch load_top_fb enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ switch
Xmirror_off mirror en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* cascode bias, a diode from vdd so that the copies' drains follow the supply
Xcascode_diode cascode cascode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, its 1.3 V drop leaves the copies 0.5 to 0.7 V
Xcascode_res cascode cascode_foot vss sky130_fd_pr__res_high_po_1p41 l=86 $ 20 kOhm, about 25 uA
Xcascode_enable cascode_foot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch

* forced branch, about 7.9 uA a unit of one 1.4 um finger at L 0.35 um
Xforce_switch force_top enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ switch
Xforce force_drain mirror force_top vdd sky130_fd_pr__pfet_01v8_lvt w=9.8 l=0.35 nf=7 ad=1.624 as=1.624 pd=13.52 ps=13.52 $ seven units
Xforce_cascode forced cascode force_drain vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ 2 um a unit, holds the force device's drain with the copies'
Xset forced vss vss sky130_fd_pr__res_high_po_1p41 l=77 $ 18 kOhm, 55 uA with vref
Xforced_cap forced vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, the loop's dominant pole

* copies into the replica, base 56 units and two units for the code's LSB
Xbase_switch base_top enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=0.15 nf=56 ad=16.24 as=16.82 pd=128.24 ps=132.82 $ switch
Xbase base_drain mirror base_top vdd sky130_fd_pr__pfet_01v8_lvt w=78.4 l=0.35 nf=56 ad=11.368 as=11.774 pd=94.64 ps=98.02 $ 56 units, code 0 at 0.78 of code 8
Xbase_cascode vtrim cascode base_drain vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=0.35 nf=56 ad=16.24 as=16.82 pd=128.24 ps=132.82 $ 2 um a unit, about 0.2 V of overdrive
Xswitch3 top3 select3 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ switch
Xcopy3 drain3 mirror top3 vdd sky130_fd_pr__pfet_01v8_lvt w=22.4 l=0.35 nf=16 ad=3.248 as=3.654 pd=27.04 ps=30.42 $ 16 units
Xcascode3 vtrim cascode drain3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ 2 um a unit
Xswitch2 top2 select2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ switch
Xcopy2 drain2 mirror top2 vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.35 nf=8 ad=1.624 as=2.03 pd=13.52 ps=16.9 $ 8 units
Xcascode2 vtrim cascode drain2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 2 um a unit
Xswitch1 top1 select1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ switch
Xcopy1 drain1 mirror top1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.35 nf=4 ad=0.812 as=1.218 pd=6.76 ps=10.14 $ 4 units
Xcascode1 vtrim cascode drain1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 2 um a unit
Xswitch0 top0 select0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ switch
Xcopy0 drain0 mirror top0 vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76 $ 2 units
Xcascode0 vtrim cascode drain0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 um a unit

* Replica of MN, four of its sixteen fingers. Two fingers alone set the gate's noise at ss_hot,
* because the cascoded copies leave vtrim no load but the replica.
Xdiode1 vtrim vtrim vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ MN's finger
Xdiode2 vtrim vtrim vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ MN's finger
Xdiode3 vtrim vtrim vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ MN's finger
Xdiode4 vtrim vtrim vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ MN's finger
Xoff vtrim enable_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds MN off in standby
Xfilter vtrim vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, under 1 ns with the diode

.ends vco_trim
