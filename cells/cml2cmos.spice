* CML to CMOS converter

.subckt cml2cmos vdd vss nbias en inp inn out

* couple from CML
Xcouple_p inp gate_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, 4x the slicer input
Xcouple_n inn gate_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, 4x the slicer input

* Bias the slicer from the averages of the inverting driver and of an inverted copy of the output.
* The output stage's skew (5 % of duty at ss and -40 C) then enters the duty loop, while the driver's
* share keeps the middle stage centred. The stage is self-biased and leaves nbias unused.
Xloop drive gate_p vss sky130_fd_pr__res_xhigh_po_0p35 l=40 $ 300 kOhm
Xloop_out sense gate_p vss sky130_fd_pr__res_xhigh_po_0p35 l=40 $ 300 kOhm
Xfeedback_n first_n gate_n vss sky130_fd_pr__res_xhigh_po_0p35 l=4 $ 30 kOhm, self-biased dummy

* slice
* The slicer uses low-threshold devices. The regular pair's thresholds add up to 1.71 V at ss and
* -40 C, the whole supply, so a slicer biased at its trip point had no overdrive and missed cycles.
Xfirst_up_p first_p gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ trip point near vdd/2
Xfirst_down_p first_p gate_p foot vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ thresholds sum to 1.23 V at ss and -40 C
Xfirst_up_n first_n gate_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ matches the inp load
Xfirst_down_n first_n gate_n foot vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ matches the inp load
Xmiddle_up middle first_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.0875 as=1.0875 pd=8.37 ps=8.37  $ fanout 1.5
Xmiddle_down middle first_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fanout 1.5

* disable
Xfooter foot en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87  $ foot within 30 mV
Xpark_p first_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds out low in standby
Xpark_n first_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ cuts the dummy current

* drive the output
Xdrive_up drive middle vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87  $ fanout 2
Xdrive_down drive middle vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  $ fanout 2
Xout_up out drive vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45  $ 60 fF load in 25 ps
Xout_down out drive vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87  $ 60 fF load in 25 ps

* sense the output duty
Xsense_up sense out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsense_down sense out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cml2cmos
