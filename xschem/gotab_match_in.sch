v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT MATCH} 0 -220 0 0 0.3 0.3 {}
T {C2 keeps the shunt inductor from shorting the driver's base bias, and C1 blocks DC at rfin.} 0 -300 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=rfin}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=in}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 40 -100 0 0 {name=C1 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X
comment="0.87 pF series, with L1 the best gain in both ranges at K above 1"}
C {lab_pin.sym} 40 -130 0 0 {name=l1 lab=rfin}
C {lab_pin.sym} 40 -70 0 0 {name=l2 lab=in}
C {gotab_ind.sym} 160 -100 0 0 {name=L1 l=5n spiceprefix=X
comment="5 nH shunt, tunes out the driver's input capacitance"}
C {lab_pin.sym} 160 -130 0 0 {name=l3 lab=in}
C {lab_pin.sym} 160 -70 0 0 {name=l4 lab=shunt}
C {sg13g2_pr/cap_cmim.sym} 260 -100 0 0 {name=C2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X
comment="2.4 pF DC block, part of the match"}
C {lab_pin.sym} 260 -130 0 0 {name=l5 lab=shunt}
C {lab_pin.sym} 260 -70 0 0 {name=l6 lab=vss}
