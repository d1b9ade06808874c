* pump cell with its bias
vlp lp 0 0
vpump_en pump_en 0 {vdd}
vpreset preset 0 0
xbias vdd 0 lp vref nbias icp_ref bias_gen
xpump vdd 0 icp_ref pump_en preset up upb dn dnb vcp charge_pump
