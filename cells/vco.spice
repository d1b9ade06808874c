* VCO with coil

.subckt vco vdd_vco vss p n vctrl vtrim en band4 band3 band2 band1 band0

* The coil is a pi model of 2.0 nH, Q 11 at 4 GHz and 50 fF to substrate at each end. Its L, R and
* C are the model's own elements and stand for a drawn coil outside the block.
Lcoil p coil_mid 2n
Rcoil coil_mid n 4.57
Ccoil_p p vss 50f
Ccoil_n n vss 50f

Xcore vdd_vco vss p n vctrl vtrim en band4 band3 band2 band1 band0 vco_core

.ends vco
