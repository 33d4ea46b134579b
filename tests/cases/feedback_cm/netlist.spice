.subckt sda_feedback inp inn vinp vinn voutp voutn vss
XRINN0_0 rinn0_1 inp vss sky130_fd_pr__res_high_po W=1 L=4 mult=1 m=1
XRINN0_1 vinn rinn0_1 vss sky130_fd_pr__res_high_po W=1 L=4 mult=1 m=1
XRINP0_0 vinp inn vss sky130_fd_pr__res_high_po W=1 L=4 mult=1 m=1
XRFN_0 voutp vinn voutp sky130_fd_pr__res_high_po W=1 L=16 mult=1 m=1
XRFP_0 voutn vinp voutn sky130_fd_pr__res_high_po W=1 L=16 mult=1 m=1
XRGN0_0 vss vinn vss sky130_fd_pr__res_high_po W=4 L=1 mult=1 m=1
XRGP0_0 vss vinp vss sky130_fd_pr__res_high_po W=4 L=1 mult=1 m=1
XRDUMMY0 vss vss vss sky130_fd_pr__res_high_po W=1 L=4 mult=1 m=1
.ends sda_feedback
