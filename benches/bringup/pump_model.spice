* behavioural pump
bpump 0 vcp i={icp*(v(up) - v(dn))/vdd}
