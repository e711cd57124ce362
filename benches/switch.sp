tgate on-resistance over the signal range and charge injection onto 25 fF

.param tedge=0.2n
.param cheld=25f

vdd vdd 0 {vdd}
vss vss 0 0

* on-resistance: 1 mV across the closed gate, swept over the signal range
vsig sig 0 0.6
vdrop sig far 1m
xron sig far vdd vss vdd vss tgate

* The main switches alone, for the step without dummies. Their sizes must
* stay those of XMN1 and XMP1 of the tgate schematic.
.subckt tgate_main A B CK CKB VDD VSS
XMN1 A CK B VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=36 nf=4
XMP1 A CKB B VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=36 nf=4
.ends tgate_main

* charge injection: each gate holds 25 fF at 0.6 V and opens at 5 ns
vck ck 0 pulse({vdd} 0 5n {tedge} {tedge} 1 2)
vckb ckb 0 pulse(0 {vdd} 5n {tedge} {tedge} 1 2)
vhold hold 0 0.6
xdut hold held ck ckb vdd vss tgate
chdut held 0 {cheld}
xmain hold held_main ck ckb vdd vss tgate_main
chmain held_main 0 {cheld}

* An NMOS virtual-ground switch alone at VCMI, without dummies, for the hand check
vcmi cmi 0 0.3
xnswitch held_nswitch ck cmi vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=2
chnswitch held_nswitch 0 {cheld}

.control
set num_threads=1

dc vsig 0.35 0.85 5m
let ron = 1m/abs(i(vdrop))
let ron_kohm = vecmax(ron)/1k
print ron_kohm

tran 10p 12n
meas tran before find v(held) at=4.9n
meas tran after find v(held) at=12n
meas tran before_main find v(held_main) at=4.9n
meas tran after_main find v(held_main) at=12n
meas tran before_nswitch find v(held_nswitch) at=4.9n
meas tran after_nswitch find v(held_nswitch) at=12n
let qinj_mv = (after - before)*1e3
let qinj_nodummy_mv = (after_main - before_main)*1e3
let qinj_nswitch_mv = (after_nswitch - before_nswitch)*1e3
print qinj_mv qinj_nodummy_mv qinj_nswitch_mv
.endc
