hilpll closed loop at one corner
.include header.spice
.include cells.spice
.include settings.spice
.include body.spice

.options method=trap bypass=1
.save v(xtop.ref_pfd) v(xtop.fb_125m) v(xtop.vctrl) i(vsupply) v(xtop.tank_p) v(xtop.tank_n) v(xtop.vref)
.save v(xtop.pre_p) v(xtop.pre_n) v(xtop.fb_2g) v(xtop.fb_1g) v(xtop.fb_500m) v(xtop.fb_250m)
.save v(xtop.vcp) v(xtop.xfilter.zero) v(xtop.vdd_vco)
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
run
let tank = v(xtop.tank_p) - v(xtop.tank_n)
let prescaled = v(xtop.pre_p) - v(xtop.pre_n)
wrdata loop.txt v(xtop.ref_pfd) v(xtop.fb_125m) v(xtop.vctrl) i(vsupply) tank v(xtop.vref) prescaled v(xtop.fb_2g) v(xtop.fb_1g) v(xtop.fb_500m) v(xtop.fb_250m) v(xtop.vcp) v(xtop.xfilter.zero) v(xtop.vdd_vco)
.endc
.end
