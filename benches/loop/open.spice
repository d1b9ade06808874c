hilpll open loop with the pump held off
.include header.spice
.include cells.spice
.include settings.spice
.include body.spice

* KLU in place of Sparse: over 20 ns of the whole transistor run at tt, the same time points, the tank
* within 1.3 mV and the 2 GHz divider output within 7.3 mV at its edges, for 23 % less CPU
.options method=trap bypass=1 klu
.save v(xtop.ref_pfd) v(xtop.fb_125m) v(xtop.tank_p) v(xtop.tank_n) v(xtop.vctrl)
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
run
let tank = v(xtop.tank_p) - v(xtop.tank_n)
wrdata open.txt v(xtop.ref_pfd) v(xtop.fb_125m) tank v(xtop.vctrl)
.endc
.end
