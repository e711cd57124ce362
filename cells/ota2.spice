* Generated from veelay/ota_sizes.toml by python -m veelay.blocks.ota --schematic cells/ota2.spice --design ota2; do not edit.
* two-stage Miller OTA, PMOS input

.subckt ota2 INP INN OUT IBIAS HOLD VDD VSS

* input pair
XM1 n1 INN tail VDD sky130_fd_pr__pfet_01v8_lvt L=1.05 W=157.2 nf=8 ad=22.01 as=22.01 pd=159.4 ps=159.4
XM2 n2 INP tail VDD sky130_fd_pr__pfet_01v8_lvt L=1.05 W=157.2 nf=8 ad=22.01 as=22.01 pd=159.4 ps=159.4

* mirror load
XM3 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.8 W=13.2 nf=6 ad=1.848 as=1.848 pd=14.88 ps=14.88
XM4 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.8 W=13.2 nf=6 ad=1.848 as=1.848 pd=14.88 ps=14.88

* bias
XM8 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.12 as=1.12 pd=8.56 ps=8.56
XM5 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=10 ad=5.6 as=5.6 pd=42.8 ps=42.8

* second stage
XM6 OUT n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.4 W=112.5 nf=18 ad=15.75 as=15.75 pd=117.5 ps=117.5
XM7 OUT nb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=136 nf=34 ad=19.04 as=19.04 pd=145.5 ps=145.5

* hold: XM9 pulls n2 to VSS, XM10 pulls nb to VDD, XM11 and XM12 pass IBIAS to nb while HOLD is low
XM9 n2 HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XM10 nb holdb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM11 nb holdb IBIAS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=2 ad=0.28 as=0.28 pd=2.56 ps=2.56
XM12 nb HOLD IBIAS VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=0.84 nf=2 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XM13 holdb HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XM14 holdb HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=0.84 nf=2 ad=0.1176 as=0.1176 pd=1.4 ps=1.4

* compensation
XR1 n2 nz VSS sky130_fd_pr__res_xhigh_po W=0.35 L=0.55
XC1 nz OUT sky130_fd_pr__cap_mim_m3_1 W=20.7 L=20.7

.ends ota2
