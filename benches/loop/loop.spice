hilpll closed loop at one corner
.include header.spice
.include cells.spice
.include settings.spice
.include body.spice

.options method=trap
.save v(xtop.ref_pfd) v(xtop.fb_125m) v(xtop.vctrl) i(vsupply)
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
run
wrdata loop.txt v(xtop.ref_pfd) v(xtop.fb_125m) v(xtop.vctrl) i(vsupply)
.endc
.end
