* common-centroid PMOS pair
.subckt pair DA DB GA GB S VDD
XMA DA GA S VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=4
XMB DB GB S VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=4
.ends
