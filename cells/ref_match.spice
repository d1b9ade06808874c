* Reference path matched to the feedback chain

.subckt ref_match_stage vdd vss clk q out_up=1.4 out_down=0.7

* The TSPC stage with its reset held off and its state precharged from the input, so that every
* rising clock passes as the chain's first edge after the release does. The state then falls
* through the same three devices in series, and the sampling and evaluating stages keep their
* loads, with second held high because first is low at every rising clock. The precharge is on the
* input, ahead of the buffered clock, so it is off before the clock rises.

* buffer the clock, as the TSPC stage
Xclock_in_up clock_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the stage
Xclock_in_down clock_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as the stage
Xclock_out_up clock clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the stage
Xclock_out_down clock clock_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the stage

* sample the state
Xfirst_up_d first_mid state vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as the stage
Xfirst_up_clk first clock first_mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as the stage
Xfirst_down first state vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as the stage

* evaluate on rising clock, second stays high
Xsecond_up second clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the stage
Xsecond_down_first second first second_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as the stage
Xsecond_down_clk second_mid clock vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as the stage

* fall on the rising clock, rise on the falling input
Xthird_up state second vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as the stage, off
Xthird_down_clk state clock third_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the stage
Xthird_down_second third_mid second third_bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the stage
Xthird_down_reset third_bottom vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the stage, held on
Xreset_up state vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as the stage, held off
Xprecharge state clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, it has the 4 ns low half

* buffer the output
Xout_up q state vdd vdd sky130_fd_pr__pfet_01v8 w={out_up} l=0.15 ad={0.29*out_up} as={0.29*out_up} pd={2*out_up+0.58} ps={2*out_up+0.58}  $ as the stage it copies
Xout_down q state vss vss sky130_fd_pr__nfet_01v8 w={out_down} l=0.15 ad={0.29*out_down} as={0.29*out_down} pd={2*out_down+0.58} ps={2*out_down+0.58}  $ as the stage it copies

.ends ref_match_stage

.subckt ref_match vdd vss ref ref_pfd

* The first feedback edge after the release comes two tank cycles (half a prescaler cycle and the
* mean wait for the falling prescaler edge) and four TSPC stages after the releasing reference edge.
* The stages are replicas of the TSPC stage on the same supply, so they follow the chain over corners
* and take out most of its supply push at the PFD. The tank cycles are a fixed time that nothing on
* the path can copy. A kit RC follows the passives' corner and a gate the transistors', so the
* fixed time is made by a shorter RC and one more replica stage, whose spreads add to less over the
* corners and crossings than either alone. The replica also carries the supply push that the
* low-threshold receiver gave up, which the chain's push at the PFD needs.

* RC, read at half the supply
* A plain inverter on the slow RC edge switched when the RC had fallen to 34 % of the supply at ss
* and -40 C, where its two thresholds fill the supply, against 42 % at tt. The low-threshold receiver
* switches at 44 to 48 % at every corner and crossing.
Xfixed_in_up fixed_drive ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ on resistance small beside the RC's resistor
Xfixed_in_down fixed_drive ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ on resistance small beside the RC's resistor
Xfixed_res fixed_drive fixed vss sky130_fd_pr__res_high_po_0p35 l=6.75  $ with the extra stage, centres the first edge over the corners
Xfixed_cap fixed vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ RC of about a tank cycle and a half
Xfixed_out_up fixed_out fixed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low threshold, four times the NMOS, so it switches near half the supply
Xfixed_out_down fixed_out fixed vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low threshold, small, so the slow edge's crowbar current stays low

* the rest of the fixed time, a stage that follows the transistors
Xstage0 vdd vss fixed_out stage0 ref_match_stage

* four stages, as the chain from the first TSPC stage to the PFD
Xstage1 vdd vss stage0 stage1 ref_match_stage
Xstage2 vdd vss stage1 stage2 ref_match_stage
Xstage3 vdd vss stage2 stage3 ref_match_stage
* The last stage copies tspc_div2_pfd, which drives the feedback input, and carries a copy of the
* counter stage's clock input, so both PFD inputs rise alike. A slower reference edge would set the
* loop about 15 ps late, as the slow feedback edge once set it early.
Xstage4 vdd vss stage3 ref_pfd ref_match_stage out_up=3 out_down=1.5
Xcounter_load_up counter_load ref_pfd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the counter stage's clock input
Xcounter_load_down counter_load ref_pfd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as the counter stage's clock input

* wires between the stages, as between TSPC stages
Xwire_fixed_out fixed_out vss sky130_fd_pr__cap_mim_m3_1 w=0.80 l=0.80  $ 15 um x 0.12 fF/um = 1.8 fF
Xwire_stage0 stage0 vss sky130_fd_pr__cap_mim_m3_1 w=0.80 l=0.80  $ 15 um x 0.12 fF/um = 1.8 fF
Xwire_stage1 stage1 vss sky130_fd_pr__cap_mim_m3_1 w=0.80 l=0.80  $ 15 um x 0.12 fF/um = 1.8 fF
Xwire_stage2 stage2 vss sky130_fd_pr__cap_mim_m3_1 w=0.80 l=0.80  $ 15 um x 0.12 fF/um = 1.8 fF
Xwire_stage3 stage3 vss sky130_fd_pr__cap_mim_m3_1 w=0.80 l=0.80  $ 15 um x 0.12 fF/um = 1.8 fF

.ends ref_match
