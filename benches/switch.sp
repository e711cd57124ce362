tgate on-resistance over the signal range, settling of C12, charge injection onto 25 fF and clock load

.param tedge=0.2n
.param cheld=25f

vdd vdd 0 {vdd}
vss vss 0 0

* on-resistance: 1 mV across the closed gate, swept over the signal range
vsig sig 0 0.6
vdrop sig far 1m
xron sig far vdd vss vdd vss tgate

* an NMOS virtual-ground switch closed at VCMI, in series with the gate when C12 charges
vcmi cmi 0 0.3
vdropn cmi cmi_far 1m
xnron cmi_far vdd cmi vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=2

* C12, 9 units of the oa1 group, read at the corner by .ac
vc12 c12 0 dc 0 ac 1
xc12a c12 0 sky130_fd_pr__cap_mim_m3_1 W=3.71 L=3.71
xc12b c12 0 sky130_fd_pr__cap_mim_m3_1 W=3.71 L=3.71
xc12c c12 0 sky130_fd_pr__cap_mim_m3_1 W=3.71 L=3.71
xc12d c12 0 sky130_fd_pr__cap_mim_m3_1 W=3.71 L=3.71
xc12e c12 0 sky130_fd_pr__cap_mim_m3_1 W=3.71 L=3.71
xc12f c12 0 sky130_fd_pr__cap_mim_m3_1 W=3.71 L=3.71
xc12g c12 0 sky130_fd_pr__cap_mim_m3_1 W=3.71 L=3.71
xc12h c12 0 sky130_fd_pr__cap_mim_m3_1 W=3.71 L=3.71
xc12i c12 0 sky130_fd_pr__cap_mim_m3_1 W=3.71 L=3.71

* The main switches alone, for the step without dummies. Their sizes must
* stay those of XMN1 and XMP1 of the tgate schematic.
.subckt tgate_main A B CK CKB VDD VSS
XMN1 A CK B VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=36 nf=4
XMP1 A CKB B VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=36 nf=4
.ends tgate_main

* charge injection: each switch holds 25 fF and opens at 5 ns
vck ck 0 pulse({vdd} 0 5n {tedge} {tedge} 1 2)
vckb ckb 0 pulse(0 {vdd} 5n {tedge} {tedge} 1 2)
vhold hold 0 0.6
xdut hold held ck ckb vdd vss tgate
chdut held 0 {cheld}

* the other switches have their own clocks, so that vck and vckb see only the cell
vckother ck_other 0 pulse({vdd} 0 5n {tedge} {tedge} 1 2)
vckbother ckb_other 0 pulse(0 {vdd} 5n {tedge} {tedge} 1 2)
xmain hold held_main ck_other ckb_other vdd vss tgate_main
chmain held_main 0 {cheld}

* the same NMOS switch holding 25 fF at VCMI, without dummies, for the hand check
xnswitch held_nswitch ck_other cmi vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=2
chnswitch held_nswitch 0 {cheld}

.control
set num_threads=1

dc vsig 0.35 0.85 5m
let ron = 1m/abs(i(vdrop))
let ron_kohm = vecmax(ron)/1k
let ron_nswitch_kohm = 1m/abs(i(vdropn)[0])/1k
print ron_kohm ron_nswitch_kohm

* settling of C12 to 0.05 percent through both switches
ac lin 1 1meg 1meg
let c12_ff = abs(i(vc12))/(2*pi*1meg)*1e15
let settle_ns = (dc1.ron_kohm + dc1.ron_nswitch_kohm)*1k*c12_ff*1e-15*ln(2000)*1e9
print c12_ff settle_ns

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

* gate load of each clock line, from the charge that its source moves on the edge
meas tran swing find v(ck) at=4.9n
meas tran charge_ck integ i(vck) from=4.9n to=12n
meas tran charge_ckb integ i(vckb) from=4.9n to=12n
let ck_ff = abs(charge_ck)/swing*1e15
let ckb_ff = abs(charge_ckb)/swing*1e15
let clock_ua = (ck_ff + ckb_ff)*1e-15*swing*5.6448e6*1e6
print ck_ff ckb_ff clock_ua
.endc
