* hilpll analog top
.subckt hilpll_analog vdd vss ref_clk clk_out clk_logic fb_count vctrl_low vctrl_high
+ band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ vco_en div_en div_rst_n cp_en vctrl_preset bias_lp

* bias and VCO rail
xbias vdd vss bias_lp vref nbias icp_ref bias_gen
xldo vdd vss vref nbias bias_lp vdd_vco ldo

* oscillator
xtrim vdd vss vref vdd_vco vco_en trim3 trim2 trim1 trim0 vtrim vco_trim
xvco vdd_vco vss tank_p tank_n vctrl vtrim vco_en band4 band3 band2 band1 band0 vco

* sampler clock path
xbuf vdd vss nbias div_en tank_p tank_n buf_p buf_n cml_buf
xclkout vdd vss nbias div_en buf_p buf_n clk_out cml2cmos

* feedback divider, 32 to the PFD and 64 to the counter
xprescale vdd vss nbias div_en tank_p tank_n pre_p pre_n cml_div2
xfbconv vdd vss nbias div_en pre_p pre_n fb_2g cml2cmos
xretime vdd vss div_en ref_clk div_rst_n ref_retimed div_rst_q pfd_rst_q ref_retime
xmatch vdd vss ref_retimed ref_pfd ref_match
xsync vdd vss fb_2g div_rst_q div1_rst_n release_sync
xdiv1 vdd vss fb_2g div1_rst_n fb_1g tspc_div2
xdiv2 vdd vss fb_1g div_rst_q fb_500m tspc_div2
xdiv3 vdd vss fb_500m div_rst_q fb_250m tspc_div2
xdiv4 vdd vss fb_250m div_rst_q fb_125m tspc_div2_pfd
xdiv5 vdd vss fb_125m div_rst_q fb_count tspc_div2

* logic clock
xrefdiv vdd vss ref_clk vdd clk_logic tspc_div2

* phase detector, pump and filter
* The varactor lowers the frequency as VCTRL rises, so a late feedback edge must pull VCTRL down and
* the PFD's up output drives the pump's down input.
xpfd vdd vss ref_pfd fb_125m pfd_rst_q up upb dn dnb pfd
xpump vdd vss icp_ref cp_en vctrl_preset dn dnb up upb vcp charge_pump
xfilter vss vcp vctrl loop_filter
xmonitor vdd vss vref nbias vco_en vctrl vctrl_low vctrl_high vctrl_mon

* Estimated wire loads, kit MIM to ground. Length and capacitance per length beside each;
* 0.12 fF/um for a minimum-width met2 or met3 route. The MIM's side is sized for 2 fF/um2 with its
* 0.15 um edge growth, as in the VCO bench.
Xwire_tank_p tank_p vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ 60 um x 0.12 fF/um = 7.2 fF, core to buffer and prescaler, as in the VCO bench
Xwire_tank_n tank_n vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ 60 um x 0.12 fF/um = 7.2 fF, core to buffer and prescaler, as in the VCO bench
Xwire_buf_p buf_p vss sky130_fd_pr__cap_mim_m3_1 w=0.95 l=0.95 $ 20 um x 0.12 fF/um = 2.4 fF, buffer to CLK_OUT converter
Xwire_buf_n buf_n vss sky130_fd_pr__cap_mim_m3_1 w=0.95 l=0.95 $ 20 um x 0.12 fF/um = 2.4 fF, buffer to CLK_OUT converter
Xwire_pre_p pre_p vss sky130_fd_pr__cap_mim_m3_1 w=0.95 l=0.95 $ 20 um x 0.12 fF/um = 2.4 fF, prescaler to feedback converter
Xwire_pre_n pre_n vss sky130_fd_pr__cap_mim_m3_1 w=0.95 l=0.95 $ 20 um x 0.12 fF/um = 2.4 fF, prescaler to feedback converter
Xwire_fb_2g fb_2g vss sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07 $ 25 um x 0.12 fF/um = 3.0 fF, converter to first TSPC stage and synchroniser
Xwire_fb_1g fb_1g vss sky130_fd_pr__cap_mim_m3_1 w=0.80 l=0.80 $ 15 um x 0.12 fF/um = 1.8 fF, TSPC stage to stage
Xwire_fb_500m fb_500m vss sky130_fd_pr__cap_mim_m3_1 w=0.80 l=0.80 $ 15 um x 0.12 fF/um = 1.8 fF, TSPC stage to stage
Xwire_fb_250m fb_250m vss sky130_fd_pr__cap_mim_m3_1 w=0.80 l=0.80 $ 15 um x 0.12 fF/um = 1.8 fF, TSPC stage to stage
Xwire_fb_125m fb_125m vss sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58 $ 50 um x 0.12 fF/um = 6.0 fF, divider to PFD and counter stage
Xwire_ref_retimed ref_retimed vss sky130_fd_pr__cap_mim_m3_1 w=0.95 l=0.95 $ 20 um x 0.12 fF/um = 2.4 fF, retimer to matched path
Xwire_ref_pfd ref_pfd vss sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58 $ 50 um x 0.12 fF/um = 6.0 fF, matched path to PFD
Xwire_div_rst_q div_rst_q vss sky130_fd_pr__cap_mim_m3_1 w=2.30 l=2.30 $ 100 um x 0.12 fF/um = 12.0 fF, retimer to four TSPC stages and the synchroniser
Xwire_div1_rst_n div1_rst_n vss sky130_fd_pr__cap_mim_m3_1 w=0.80 l=0.80 $ 15 um x 0.12 fF/um = 1.8 fF, synchroniser to first TSPC stage
Xwire_pfd_rst_q pfd_rst_q vss sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58 $ 50 um x 0.12 fF/um = 6.0 fF, retimer to PFD
Xwire_up up vss sky130_fd_pr__cap_mim_m3_1 w=1.19 l=1.19 $ 30 um x 0.12 fF/um = 3.6 fF, PFD to pump
Xwire_upb upb vss sky130_fd_pr__cap_mim_m3_1 w=1.19 l=1.19 $ 30 um x 0.12 fF/um = 3.6 fF, PFD to pump
Xwire_dn dn vss sky130_fd_pr__cap_mim_m3_1 w=1.19 l=1.19 $ 30 um x 0.12 fF/um = 3.6 fF, PFD to pump
Xwire_dnb dnb vss sky130_fd_pr__cap_mim_m3_1 w=1.19 l=1.19 $ 30 um x 0.12 fF/um = 3.6 fF, PFD to pump
Xwire_vcp vcp vss sky130_fd_pr__cap_mim_m3_1 w=1.19 l=1.19 $ 30 um x 0.12 fF/um = 3.6 fF, pump to filter
Xwire_vctrl vctrl vss sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 $ 150 um x 0.12 fF/um = 18.0 fF, filter to varactors and monitor
Xwire_vtrim vtrim vss sky130_fd_pr__cap_mim_m3_1 w=1.40 l=1.40 $ 40 um x 0.12 fF/um = 4.8 fF, trim DAC to core
Xwire_vref vref vss sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85 $ 150 um x 0.12 fF/um = 18.0 fF, bandgap to LDO, trim DAC and monitor
Xwire_nbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31 $ 200 um x 0.12 fF/um = 24.0 fF, bias to LDO, CML blocks and monitor
Xwire_icp_ref icp_ref vss sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04 $ 80 um x 0.12 fF/um = 9.6 fF, bias to pump
.ends hilpll_analog
