v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DRIVER FEED} 0 -220 0 0 0.3 0.3 {}
T {INTERSTAGE} 400 -220 0 0 0.3 0.3 {}
T {RD and CD give the driver a supply of its own. Without them the output current closes a loop
through the shared vcc and the driver near 1 GHz.} 0 -320 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=drv_out}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=pwr_in}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=vcc}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rsil.sym} 40 -100 0 0 {name=RD w=10e-6 l=40e-6 model=rsil body=vss spiceprefix=X b=0 m=1
comment="29 ohm, about 0.1 V at the driver's current; 29 contacts an end, 8.7 mA against 7.4 mA at -4 dBm"}
C {lab_pin.sym} 40 -130 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 40 -70 0 0 {name=l2 lab=vcc_drv}
C {sg13g2_pr/cap_cmim.sym} 140 -100 0 0 {name=CD model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X
comment="5.4 pF, driver supply decoupling"}
C {lab_pin.sym} 140 -130 0 0 {name=l3 lab=vcc_drv}
C {lab_pin.sym} 140 -70 0 0 {name=l4 lab=vss}
C {gotab_ind.sym} 260 -100 0 0 {name=L1 l=4n spiceprefix=X
comment="4 nH collector feed"}
C {lab_pin.sym} 260 -130 0 0 {name=l5 lab=vcc_drv}
C {lab_pin.sym} 260 -70 0 0 {name=l6 lab=drv_out}
C {sg13g2_pr/cap_cmim.sym} 420 -100 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X
comment="1.35 pF series"}
C {lab_pin.sym} 420 -130 0 0 {name=l7 lab=drv_out}
C {lab_pin.sym} 420 -70 0 0 {name=l8 lab=pwr_in}
C {gotab_ind.sym} 540 -100 0 0 {name=L2 l=3n spiceprefix=X
comment="3 nH shunt, tunes the output stage's input"}
C {lab_pin.sym} 540 -130 0 0 {name=l9 lab=pwr_in}
C {lab_pin.sym} 540 -70 0 0 {name=l10 lab=vss}
