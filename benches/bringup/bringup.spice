hilpll behavioural bring-up loop
.include header.spice
.include cells.spice
.include blocks.spice
.param vdd=1.8 icp=200u kvco=75e6 f0=4e9 v0=0.9 vstart=0.9

* supply and reference
vsupply vdd 0 {vdd}
vref_src ref_src 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
xref_drv vdd 0 ref_src ref_a bench_driver

* behavioural VCO and divider
avco vctrl_s dvco osc
.model osc d_osc(cntl_array=[0.0 1.8] freq_array=[{f0 - kvco*v0} {f0 + kvco*(1.8 - v0)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
bsense vctrl_s 0 v=v(vctrl)
adiv dvco dfb div32
.model div32 d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay=1p fall_delay=1p)
afb_out [dfb] [fb_a] fb_dac
.model fb_dac dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
aref_in [ref_a] [dref] ref_adc
.model ref_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

.ic v(vcp)={vstart} v(vctrl)={vstart}
.options method=trap
.tran 10p 3u 0 50p
.control
set num_threads=1
run
wrdata bringup.txt v(ref_a) v(fb_a) v(vctrl)
.endc
.end
