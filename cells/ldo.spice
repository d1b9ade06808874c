* VCO rail regulator

.subckt ldo vdd vss vref nbias lp vout

* standby inverse
Xlp_p lp_n lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum size
Xlp_n lp_n lp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum size

* pass device
* The low-threshold pass leaks 19 uA at ff and 105 C with its gate at vdd, so a regular-threshold
* switch cuts its source in standby.
Xcut pass_source lp vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=0.3 nf=60 ad=89.4 as=89.4 pd=637 ps=637 $ 40 mV at 3 mA, ss
Xpass vout gate pass_source pass_source sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=18.12 as=18.12 pd=132.2 ps=132.2 $ 3 mA at 1.1 V gate drive, ss cold
* The gate diode is opened in standby, because with the gate at vdd it leaked 0.3 uA at ff and
* 105 C through the cut source and the pass into the rail.
Xgate_diode gate gate diode_foot pass_source sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 1/150 of the pass, holds the gate pole at full load
Xdiode_open diode_foot lp pass_source pass_source sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
Xgate_res pass_source gate_foot vss sky130_fd_pr__res_high_po_1p41 l=172.5 $ 40 kOhm, gate impedance at light load
Xgate_open gate_foot lp gate pass_source sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
Xgate_off gate lp_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* filter vref
* The bandgap's white noise (about 1.1 uV/rtHz at 1 MHz) follows vref onto the rail, so the corner
* sits near 32 kHz. The amplifiers' inputs still move it 2 to 3 mV at standby entry and at the
* wake, which the resistor takes back in about 5 us.
Xvref_res vref vref_quiet vss sky130_fd_pr__res_xhigh_po_0p35 l=67.8 $ 500 kOhm
Xvref_cap vref_quiet vss sky130_fd_pr__cap_mim_m3_1 w=69.6 l=69.6 $ 10 pF, 5 us

* filter precharge and release
* A buffered copy of vref sources into the filter when the filter lies more than about 4 mV below
* it, and a second one sinks when it lies more than 4 mV above. Each mirror is skewed 1.1 to 1 for
* that window, so inside it both are off, the resistor closes the last 0.4 % and the buffers add no
* noise. The pairs are large so that their offset stays well inside the window. The tails run from
* vref through standby, because a tail restarted at the wake pulled the output low for 50 ns and
* lifted the filter by 6 mV. The buffers read vref through 0.5 us, because vref jumps 25 mV for
* about 50 ns at the wake.
Xpre_res vref pre_in vss sky130_fd_pr__res_xhigh_po_0p35 l=67.8 $ 500 kOhm
Xpre_cap pre_in vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
Xpre_ref pre_gate pre_in pre_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion at 1.0 V input
Xpre_fb pre_mirror vref_quiet pre_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion at 1.0 V input
Xpre_load_fb pre_mirror pre_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the unit
Xpre_load_ref pre_gate pre_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=4 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 1.1 units, sets the window
Xpre_tail pre_source vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 uA from vref
Xprecharge vref_quiet pre_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regular threshold, leaks little at 105 C
Xrel_feed rel_bias vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.5 uA from vref
Xrel_diode rel_bias rel_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the unit
Xrel_tail rel_source rel_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA
Xrel_ref rel_gate pre_in rel_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion at 1.0 V input
Xrel_fb rel_mirror vref_quiet rel_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion at 1.0 V input
Xrel_load_fb rel_mirror rel_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the unit
Xrel_load_ref rel_gate rel_mirror vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=4 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 1.1 units, sets the window
Xrelease vref_quiet rel_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ regular threshold, leaks little at 105 C

* fast amplifier
Xfast_fb fast_mirror vout fast_fb_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ 50 uA, low threshold for 1.0 V input
Xfast_fb_res fast_fb_source fast_source vss sky130_fd_pr__res_high_po_1p41 l=3.1 $ 1 kOhm, linear over the load step
Xfast_ref gate vref_quiet fast_ref_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ 50 uA, low threshold for 1.0 V input
Xfast_ref_res fast_ref_source fast_source vss sky130_fd_pr__res_high_po_1p41 l=3.1 $ 1 kOhm, linear over the load step
Xfast_load_fb fast_mirror fast_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=6 ad=4.06 as=4.06 pd=30.03 ps=30.03 $ wide, lets the gate reach 0.15 V from vdd
Xfast_load_ref gate fast_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=6 ad=4.06 as=4.06 pd=30.03 ps=30.03 $ wide, lets the gate reach 0.15 V from vdd
Xfast_enable fast_source lp_n fast_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
Xfast_tail fast_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ five units, covers the gate current of a full load step

* integrator for the DC error
Xslow_ref slow_mirror vref_quiet slow_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, gain sets the DC error
Xslow_fb integral vout slow_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, gain sets the DC error
Xslow_load_ref slow_mirror slow_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, gain sets the DC error
Xslow_load_fb integral slow_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, gain sets the DC error
Xslow_tail slow_source nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter unit, 5 uA
Xintegral_cap integral vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 3 pF, crossover near 1 MHz

* integrator drive on the gate
Xinject gate integral inject_source vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off at the integrator floor
Xinject_res inject_source inject_foot vss sky130_fd_pr__res_high_po_1p41 l=24.9 $ 6 kOhm, sets 0.15 mS
Xinject_open inject_foot lp_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch

* integrator preset
* The integrator rests at the rail in standby, 0.05 to 0.1 V under its level at the core's current,
* because the wake always brings the core on. Left idle it sat at its no-load level and took 2 us
* to climb at the wake.
Xpreset integral lp vout vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* minimum load
Xbleed bleed nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45 $ four units, above the pass leakage at 105 C
Xbleed_enable vout lp_n bleed vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch

* standby regulator
* The main pass is cut and the tails are off in standby, so a small pair biased from vref holds
* the rail. Its feedback side sinks its share of the tail from the rail and is the rail's only
* drain, which must stay above the cut pass's hot leakage (about 0.3 uA at ff and 105 C). It
* reads the unfiltered vref, so its start and stop leave the filter alone.
Xsb_tail sb_source vref sb_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 uA from vref
Xsb_enable sb_foot lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
Xsb_ref sb_gate vref sb_source vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold for 1.0 V input
Xsb_fb vout vout sb_source vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold for 1.0 V input
Xsb_diode sb_gate sb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ regular threshold, leaks little at 105 C
Xsb_pass vout sb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standby pass, same as the diode
Xsb_off sb_gate lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch

* rail decoupling
* MIM above the MOS capacitor
Xdecouple1 vout vss sky130_fd_pr__cap_mim_m3_1 w=112 l=112 $ four of 25 pF
Xdecouple2 vout vss sky130_fd_pr__cap_mim_m3_1 w=112 l=112
Xdecouple3 vout vss sky130_fd_pr__cap_mim_m3_1 w=112 l=112
Xdecouple4 vout vss sky130_fd_pr__cap_mim_m3_1 w=112 l=112
Xdecouple_mos1 vss vout vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=20 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74 $ twelve of 15 pF, inverted at 1.0 V
Xdecouple_mos2 vss vout vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=20 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
Xdecouple_mos3 vss vout vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=20 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
Xdecouple_mos4 vss vout vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=20 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
Xdecouple_mos5 vss vout vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=20 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
Xdecouple_mos6 vss vout vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=20 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
Xdecouple_mos7 vss vout vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=20 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
Xdecouple_mos8 vss vout vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=20 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
Xdecouple_mos9 vss vout vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=20 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
Xdecouple_mos10 vss vout vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=20 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
Xdecouple_mos11 vss vout vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=20 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74
Xdecouple_mos12 vss vout vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=20 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74

.ends ldo
