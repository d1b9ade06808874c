* Third-order loop filter
.subckt loop_filter vss vcp vctrl

* zero
xr1 vcp zero vss sky130_fd_pr__res_high_po_1p41 l=63.9 $ 15 kOhm, the type of the reference resistor in bias_gen
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=128.3 l=128.3 $ 33 pF

* ripple pole
xc2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pF

* third pole
xr3 vcp vctrl vss sky130_fd_pr__res_high_po_1p41 l=33.5 $ 8 kOhm

* The VCO bench measures 0.19 to 0.29 pF on the varactor's control port over corners, so 0.25 pF
* of the 0.5 pF C3 is placed here.
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF
.ends loop_filter
