* p tap guard ring around one NMOS finger
.subckt guard_ring D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1
.ends
