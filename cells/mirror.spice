* NMOS mirror
.subckt mirror D1 D2 VSS
XM1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=2
XM2 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=2
.ends
