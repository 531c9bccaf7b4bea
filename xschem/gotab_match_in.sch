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
C {sg13g2_pr/cap_cmim.sym} 40 -100 0 0 {name=C1 model=cap_cmim w=24.75e-6 l=24.75e-6 m=1 spiceprefix=X
comment="0.92 pF series, sized with L1 for the least worst-corner S11 that keeps the low range's gain at the fast, hot crossings"}
C {lab_pin.sym} 40 -130 0 0 {name=l1 lab=rfin}
C {lab_pin.sym} 40 -70 0 0 {name=l2 lab=in}
C {gotab_ind.sym} 160 -100 0 0 {name=L1 l=3.15n spiceprefix=X
comment="3.15 nH shunt, tunes out the driver's input capacitance, and its loss lowers the input Q"}
C {lab_pin.sym} 160 -130 0 0 {name=l3 lab=in}
C {lab_pin.sym} 160 -70 0 0 {name=l4 lab=shunt}
C {sg13g2_pr/cap_cmim.sym} 260 -100 0 0 {name=C2 model=cap_cmim w=72e-6 l=72e-6 m=1 spiceprefix=X
comment="7.8 pF DC block, near the 8 pF that the kit's cmim cell allows"}
C {lab_pin.sym} 260 -130 0 0 {name=l5 lab=shunt}
C {lab_pin.sym} 260 -70 0 0 {name=l6 lab=vss}
