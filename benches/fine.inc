* fine code, sixteen counts a full segment and one a divider branch, and the comparator on
.param fine=48
vfs0 fine_seg0 0 {dvdd*min(1, max(0, floor(fine/16) - 0))}
vfs1 fine_seg1 0 {dvdd*min(1, max(0, floor(fine/16) - 1))}
vfs2 fine_seg2 0 {dvdd*min(1, max(0, floor(fine/16) - 2))}
vfs3 fine_seg3 0 {dvdd*min(1, max(0, floor(fine/16) - 3))}
vfs4 fine_seg4 0 {dvdd*min(1, max(0, floor(fine/16) - 4))}
vfd0 fine_div0 0 {dvdd*min(1, max(0, fine - 16*floor(fine/16) - 0))}
vfd1 fine_div1 0 {dvdd*min(1, max(0, fine - 16*floor(fine/16) - 1))}
vfd2 fine_div2 0 {dvdd*min(1, max(0, fine - 16*floor(fine/16) - 2))}
vfd3 fine_div3 0 {dvdd*min(1, max(0, fine - 16*floor(fine/16) - 3))}
vfd4 fine_div4 0 {dvdd*min(1, max(0, fine - 16*floor(fine/16) - 4))}
vfd5 fine_div5 0 {dvdd*min(1, max(0, fine - 16*floor(fine/16) - 5))}
vfd6 fine_div6 0 {dvdd*min(1, max(0, fine - 16*floor(fine/16) - 6))}
vfd7 fine_div7 0 {dvdd*min(1, max(0, fine - 16*floor(fine/16) - 7))}
vfd8 fine_div8 0 {dvdd*min(1, max(0, fine - 16*floor(fine/16) - 8))}
vfd9 fine_div9 0 {dvdd*min(1, max(0, fine - 16*floor(fine/16) - 9))}
vfd10 fine_div10 0 {dvdd*min(1, max(0, fine - 16*floor(fine/16) - 10))}
vfd11 fine_div11 0 {dvdd*min(1, max(0, fine - 16*floor(fine/16) - 11))}
vfd12 fine_div12 0 {dvdd*min(1, max(0, fine - 16*floor(fine/16) - 12))}
vfd13 fine_div13 0 {dvdd*min(1, max(0, fine - 16*floor(fine/16) - 13))}
vfd14 fine_div14 0 {dvdd*min(1, max(0, fine - 16*floor(fine/16) - 14))}
vcomp_on comp_on 0 {dvdd}
