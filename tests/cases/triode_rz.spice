* Nulling resistor of ota_deglitcher as an NMOS in triode with a tracking bias, to replace XR1.
* XM11 carries IBIAS at the current density of XM6, so nr sits at the gate voltage of XM6 as n2 does,
* and the diode XM10 sets the gate of XM12 above n2 by its own gate-source voltage.
XM9 nb IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2 ad=1.12 as=1.12 pd=8.56 ps=8.56
XM10 nb nb nr VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=34.2 nf=12 ad=4.788 as=4.788 pd=37.56 ps=37.56
XM11 nr nr VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5.7 nf=2 ad=0.798 as=0.798 pd=6.26 ps=6.26
XM12 n2 nb nz VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=60 nf=12 ad=8.4 as=8.4 pd=63.36 ps=63.36
