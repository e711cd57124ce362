* Generated from veelay/ota_sizes.toml by python -m veelay.blocks.ota --schematic cells/ota_deglitcher.spice --design ota_deglitcher; do not edit.
* two-stage Miller OTA, PMOS input

.subckt ota_deglitcher INP INN OUT IBIAS HOLD VDD VSS

* input pair
XM1 n1 INN tail VDD sky130_fd_pr__pfet_01v8_lvt L=0.85 W=101.2 nf=8 ad=14.17 as=14.17 pd=103.4 ps=103.4
XM2 n2 INP tail VDD sky130_fd_pr__pfet_01v8_lvt L=0.85 W=101.2 nf=8 ad=14.17 as=14.17 pd=103.4 ps=103.4

* mirror load
XM3 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2.05 W=28 nf=8 ad=3.92 as=3.92 pd=30.24 ps=30.24
XM4 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2.05 W=28 nf=8 ad=3.92 as=3.92 pd=30.24 ps=30.24

* bias
XM8 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.12 as=1.12 pd=8.56 ps=8.56
XM5 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=10 ad=5.6 as=5.6 pd=42.8 ps=42.8

* second stage
XM6 OUT n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=124.8 nf=26 ad=17.47 as=17.47 pd=132.1 ps=132.1
XM7 OUT nb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=176 nf=44 ad=24.64 as=24.64 pd=188.3 ps=188.3

* hold: XM9 pulls n2 to VSS, XM10 pulls nb to VDD, XM11 and XM12 pass IBIAS to nb while HOLD is low
XM9 n2 HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XM10 nb holdb VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
XM11 nb holdb IBIAS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=2 ad=0.28 as=0.28 pd=2.56 ps=2.56
XM12 nb HOLD IBIAS VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=0.84 nf=2 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XM13 holdb HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XM14 holdb HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=0.84 nf=2 ad=0.1176 as=0.1176 pd=1.4 ps=1.4

* compensation
XR1 n2 nz VSS sky130_fd_pr__res_xhigh_po W=0.35 L=0.9
XC1 nz OUT sky130_fd_pr__cap_mim_m3_1 W=18.35 L=18.35

.ends ota_deglitcher
