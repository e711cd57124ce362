* Generated from veelay/ota_sizes.toml by python -m veelay.blocks.ota --schematic cells/ota_deglitcher.spice --design ota_deglitcher; do not edit.
* two-stage Miller OTA, PMOS input

.subckt ota_deglitcher INP INN OUT IBIAS VDD VSS

* input pair
XM1 n1 INN tail VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=144 nf=12 ad=20.16 as=20.16 pd=147.4 ps=147.4
XM2 n2 INP tail VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=144 nf=12 ad=20.16 as=20.16 pd=147.4 ps=147.4

* mirror load
XM3 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=4 ad=2.24 as=2.24 pd=17.12 ps=17.12
XM4 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=4 ad=2.24 as=2.24 pd=17.12 ps=17.12

* bias
XM8 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.12 as=1.12 pd=8.56 ps=8.56
XM5 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=32 nf=8 ad=4.48 as=4.48 pd=34.24 ps=34.24

* second stage
XM6 OUT n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=192 nf=32 ad=26.88 as=26.88 pd=201 ps=201
XM7 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=192 nf=48 ad=26.88 as=26.88 pd=205.4 ps=205.4

* compensation
XR1 n2 nz VSS sky130_fd_pr__res_xhigh_po W=0.35 L=1
XC1 nz OUT sky130_fd_pr__cap_mim_m3_1 W=14 L=14

.ends ota_deglitcher
