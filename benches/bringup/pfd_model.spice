* behavioural PFD
aup_ff one dref nul reset dup dupb ff
adn_ff one dfb nul reset ddn ddnb ff
.model ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
aand [dup ddn] reset and2
.model and2 d_and(rise_delay=200p fall_delay=10p)
aone [one_a] [one] level_adc
vone one_a 0 {vdd}
anul [nul_a] [nul] level_adc
vnul nul_a 0 0
.model level_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
aout [dup dupb ddn ddnb] [up upb dn dnb] pfd_dac
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
