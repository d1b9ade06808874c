* hilpll analog top
.subckt hilpll_analog vdd vss ref_clk clk_out clk_logic fb_count vctrl_low vctrl_high
+ band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ vco_en div_en div_rst_n cp_en vctrl_preset bias_lp

* bias and VCO rail
xbias vdd vss bias_lp vref nbias icp_ref bias_gen
xldo vdd vss vref nbias bias_lp vdd_vco ldo

* oscillator
xtrim vdd vss vref vco_en trim3 trim2 trim1 trim0 vtrim vco_trim
xvco vdd_vco vss tank_p tank_n vctrl vtrim band4 band3 band2 band1 band0 vco

* sampler clock path
xbuf vdd vss nbias div_en tank_p tank_n buf_p buf_n cml_buf
xclkout vdd vss nbias div_en buf_p buf_n clk_out cml2cmos

* feedback divider, 32 to the PFD and 64 to the counter
xprescale vdd vss nbias div_en tank_p tank_n pre_p pre_n cml_div2
xfbconv vdd vss nbias div_en pre_p pre_n fb_2g cml2cmos
xretime vdd vss ref_clk div_rst_n ref_pfd div_rst_q ref_retime
xdiv1 vdd vss fb_2g div_rst_q fb_1g tspc_div2
xdiv2 vdd vss fb_1g div_rst_q fb_500m tspc_div2
xdiv3 vdd vss fb_500m div_rst_q fb_250m tspc_div2
xdiv4 vdd vss fb_250m div_rst_q fb_125m tspc_div2
xdiv5 vdd vss fb_125m div_rst_q fb_count tspc_div2

* logic clock
xrefdiv vdd vss ref_clk vdd clk_logic tspc_div2

* phase detector, pump and filter
* The varactor lowers the frequency as VCTRL rises, so a late feedback edge must pull VCTRL down and
* the PFD's up output drives the pump's down input.
xpfd vdd vss ref_pfd fb_125m div_rst_q up upb dn dnb pfd
xpump vdd vss icp_ref cp_en vctrl_preset dn dnb up upb vcp charge_pump
xfilter vss vcp vctrl loop_filter
xmonitor vdd vss vref nbias vco_en vctrl vctrl_low vctrl_high vctrl_mon
.ends hilpll_analog
