* Generated from veelay/ota_sizes.toml by python -m veelay.blocks.ota --schematic cells/ota.spice; do not edit.
* two-stage Miller OTA, PMOS input

.subckt ota INP INN OUT IBIAS VDD VSS

* input pair
XM1 n1 INN tail VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=100 nf=8 ad=14 as=14 pd=102.2 ps=102.2
XM2 n2 INP tail VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=100 nf=8 ad=14 as=14 pd=102.2 ps=102.2

* mirror load
XM3 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=20 nf=4 ad=2.8 as=2.8 pd=21.12 ps=21.12
XM4 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=20 nf=4 ad=2.8 as=2.8 pd=21.12 ps=21.12

* bias
XM8 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.12 as=1.12 pd=8.56 ps=8.56
XM5 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=32 nf=8 ad=4.48 as=4.48 pd=34.24 ps=34.24

* second stage
XM6 OUT n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=48 nf=12 ad=6.72 as=6.72 pd=51.36 ps=51.36
XM7 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=20 ad=11.2 as=11.2 pd=85.6 ps=85.6

* compensation
XR1 n2 nz VSS sky130_fd_pr__res_xhigh_po W=0.35 L=2.1
XC1 nz OUT sky130_fd_pr__cap_mim_m3_1 W=15 L=15

.ends ota
