hilpll settling run with a behavioural oscillator and divider
.include header.spice
.include cells.spice
.include settings.spice
.include settle_body.spice

.options method=trap
.save v(ref_pfd) v(fb_125m) v(vctrl) i(vsupply)
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
run
wrdata settle.txt v(ref_pfd) v(fb_125m) v(vctrl) i(vsupply)
.endc
.end
