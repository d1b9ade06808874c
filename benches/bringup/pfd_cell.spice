* PFD cell
vpfd_rst pfd_rst 0 {vdd}
xpfd vdd 0 ref_a fb_a pfd_rst up upb dn dnb pfd
