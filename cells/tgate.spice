* transmission gate with half-size charge-cancelling dummies on A and B
.subckt tgate A B CK CKB VDD VSS

* main switches
XMN1 A CK B VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=36 nf=4
XMP1 A CKB B VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=36 nf=4

* dummies, source and drain on their terminal, gate on the other phase
XMN2 A CKB A VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=18 nf=2
XMN3 B CKB B VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=18 nf=2
XMP2 A CK A VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=18 nf=2
XMP3 B CK B VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=18 nf=2

* end fingers, held off
XMN4 A VSS A VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=9 nf=1
XMP4 B VDD B VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=9 nf=1

.ends tgate
