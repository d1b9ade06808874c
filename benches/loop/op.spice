hilpll operating point of the whole IP
.include header.spice
.include cells.spice
.include settings.spice
.include body.spice

.options method=trap
.control
set num_threads=1
op
print v(xtop.tank_p) v(xtop.tank_n) v(xtop.vdd_vco) v(xtop.vref)
set filetype=ascii
write op_state.raw
.endc
.end
