* CML to CMOS converter

.subckt cml2cmos vdd vss nbias en inp inn out

* couple from CML
Xcouple_p inp gate_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, 4x the slicer input
Xcouple_n inn gate_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, 4x the slicer input

* Bias the slicer from the average of the inverting driver, so that its duty cycle settles near the
* trip point over vdd at every corner. The stage is self-biased and leaves nbias unused.
Xloop drive gate_p vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ 150 kOhm, loop crossover below 1 GHz
Xfeedback_n first_n gate_n vss sky130_fd_pr__res_xhigh_po_0p35 l=4 $ 30 kOhm, self-biased dummy

* slice
Xfirst_up_p first_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16  $ trip point near vdd/2
Xfirst_down_p first_p gate_p foot vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ gain 3 at ss and -40 C
Xfirst_up_n first_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16  $ matches the inp load
Xfirst_down_n first_n gate_n foot vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ matches the inp load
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

.ends cml2cmos
