v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {POWER-DOWN DETECT} 0 -220 0 0 0.3 0.3 {}
T {PULL-DOWNS} 400 -220 0 0 0.3 0.3 {}
T {With both range pins low the bias legs are off, but the charge on the replica and driver-replica nodes
and on the output stage's coupling capacitors would leak out through the diodes, and the mirrors would
multiply it for microseconds. The pull-downs empty those nodes within a few tens of nanoseconds instead.} 0 -340 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=drv}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=ref_a}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=ref_b}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=hi}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=hi_b}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=vcc}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -100 0 0 {name=MPH w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
comment="NOR of the range pins, drives only gates"}
C {lab_pin.sym} 80 -130 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} 40 -100 0 0 {name=l2 lab=hi}
C {lab_pin.sym} 80 -70 0 1 {name=l3 lab=stack}
C {lab_pin.sym} 80 -100 0 1 {name=l4 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 0 0 0 {name=MPL w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
comment="NOR of the range pins, drives only gates"}
C {lab_pin.sym} 80 -30 0 1 {name=l5 lab=stack}
C {lab_pin.sym} 40 0 0 0 {name=l6 lab=hi_b}
C {lab_pin.sym} 80 30 0 1 {name=l7 lab=powerdown}
C {lab_pin.sym} 80 0 0 1 {name=l8 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=MNH w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
comment="NOR of the range pins, drives only gates"}
C {lab_pin.sym} 240 -30 0 1 {name=l9 lab=powerdown}
C {lab_pin.sym} 200 0 0 0 {name=l10 lab=hi}
C {lab_pin.sym} 240 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 240 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 100 0 0 {name=MNL w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
comment="NOR of the range pins, drives only gates"}
C {lab_pin.sym} 240 70 0 1 {name=l13 lab=powerdown}
C {lab_pin.sym} 200 100 0 0 {name=l14 lab=hi_b}
C {lab_pin.sym} 240 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 240 100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -100 0 0 {name=MDA w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
comment="empties rep_a and group A's bases, about 7 pF, in about 20 ns"}
C {lab_pin.sym} 480 -130 0 1 {name=l17 lab=ref_a}
C {lab_pin.sym} 440 -100 0 0 {name=l18 lab=powerdown}
C {lab_pin.sym} 480 -70 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 480 -100 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=MDB w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
comment="empties rep_b and group B's bases, about 4 pF, in about 15 ns"}
C {lab_pin.sym} 480 -30 0 1 {name=l21 lab=ref_b}
C {lab_pin.sym} 440 0 0 0 {name=l22 lab=powerdown}
C {lab_pin.sym} 480 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 480 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=MDD w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
comment="empties the driver replica node, 0.6 pF"}
C {lab_pin.sym} 480 70 0 1 {name=l25 lab=drv}
C {lab_pin.sym} 440 100 0 0 {name=l26 lab=powerdown}
C {lab_pin.sym} 480 130 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 480 100 0 1 {name=l28 lab=vss}
