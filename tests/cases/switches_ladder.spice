* two bodies from vdd to vss with one tap, and a tap capacitor
.subckt ladder tap vdd vss
XRTOP_1      vdd        tap        vss      sky130_fd_pr__res_xhigh_po w=2.85 l=50
XRBOTTOM_1   tap        vss        vss      sky130_fd_pr__res_xhigh_po w=2.85 l=25
XCTAPTAP_1   tap        vss        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends ladder
