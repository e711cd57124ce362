* NMOS virtual-ground switch with half-size charge-cancelling dummies on A and B
.subckt nswitch A B CK CKB VSS

* main switch
XMN1 A CK B VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=2

* dummies, source and drain on their terminal, gate on the other phase
XMN2 A CKB A VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2.5 nf=1
XMN3 B CKB B VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2.5 nf=1

.ends nswitch
