* two resistors of the kit and a transistor, to scale the resistor bodies

.subckt divider top middle bottom VSS
XR1 top middle VSS sky130_fd_pr__res_xhigh_po W=0.35 L=2.1
xr2 middle bottom VSS sky130_fd_pr__res_xhigh_po_0p35 l = 4 mult=1
* XR3 top bottom VSS sky130_fd_pr__res_xhigh_po W=0.35 L=9
XM1 bottom middle VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1
.ends divider
