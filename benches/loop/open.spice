hilpll open loop with the pump held off
.include header.spice
.include cells.spice
.include settings.spice
.include body.spice

.options method=trap bypass=1
.save v(xtop.ref_pfd) v(xtop.fb_125m) v(xtop.tank_p) v(xtop.tank_n) v(xtop.vctrl)
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
run
let tank = v(xtop.tank_p) - v(xtop.tank_n)
wrdata open.txt v(xtop.ref_pfd) v(xtop.fb_125m) tank v(xtop.vctrl)
.endc
.end
