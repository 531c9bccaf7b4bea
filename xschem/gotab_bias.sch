v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE DIODE} 0 -420 0 0 0.3 0.3 {}
T {MIRROR LEGS} 200 -420 0 0 0.3 0.3 {}
T {GATE SWITCHES} 0 -20 0 0 0.3 0.3 {}
T {Legs run 1.25 uA per um at W/L = 40 per 50 uA, one finger each 5 um wide;
fingers wider than about 20 um fall outside the PMOS model's range and carry far less current.} 0 -520 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=iref}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=drv}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=ref_a}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=ref_b}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=hi}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=hi_b}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=vcc}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -300 0 0 {name=MD w=40u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
comment="50 uA reference at low overdrive"}
C {lab_pin.sym} 80 -330 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} 40 -300 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 80 -270 0 1 {name=l3 lab=iref}
C {lab_pin.sym} 80 -300 0 1 {name=l4 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -300 0 0 {name=MA w=50u l=1u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
comment="62 uA, 40% of replica A in the high range"}
C {lab_pin.sym} 280 -330 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 240 -300 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 280 -270 0 1 {name=l7 lab=ref_a}
C {lab_pin.sym} 280 -300 0 1 {name=l8 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -300 0 0 {name=MAL w=30u l=1u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
comment="38 uA more for group A in the low range"}
C {lab_pin.sym} 440 -330 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 400 -300 0 0 {name=l10 lab=gate_lo}
C {lab_pin.sym} 440 -270 0 1 {name=l11 lab=ref_a}
C {lab_pin.sym} 440 -300 0 1 {name=l12 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -300 0 0 {name=MB w=150u l=1u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X
comment="188 uA, 40% of replica B, high range only"}
C {lab_pin.sym} 600 -330 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 560 -300 0 0 {name=l14 lab=gate_hi}
C {lab_pin.sym} 600 -270 0 1 {name=l15 lab=ref_b}
C {lab_pin.sym} 600 -300 0 1 {name=l16 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -300 0 0 {name=MDR w=140u l=1u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X
comment="175 uA into the driver replica, about 1.4 mA of driver"}
C {lab_pin.sym} 760 -330 0 1 {name=l17 lab=vcc}
C {lab_pin.sym} 720 -300 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 760 -270 0 1 {name=l19 lab=drv}
C {lab_pin.sym} 760 -300 0 1 {name=l20 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MDH w=10u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
comment="12 uA more in the high range"}
C {lab_pin.sym} 920 -330 0 1 {name=l21 lab=vcc}
C {lab_pin.sym} 880 -300 0 0 {name=l22 lab=gate_hi}
C {lab_pin.sym} 920 -270 0 1 {name=l23 lab=drv}
C {lab_pin.sym} 920 -300 0 1 {name=l24 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 100 0 0 {name=MSH1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
comment="pass gate, carries gate charge only"}
C {lab_pin.sym} 80 70 0 1 {name=l25 lab=iref}
C {lab_pin.sym} 40 100 0 0 {name=l26 lab=hi}
C {lab_pin.sym} 80 130 0 1 {name=l27 lab=gate_hi}
C {lab_pin.sym} 80 100 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 100 0 0 {name=MSH2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
comment="pass gate, carries gate charge only"}
C {lab_pin.sym} 240 70 0 1 {name=l29 lab=iref}
C {lab_pin.sym} 200 100 0 0 {name=l30 lab=hi_b}
C {lab_pin.sym} 240 130 0 1 {name=l31 lab=gate_hi}
C {lab_pin.sym} 240 100 0 1 {name=l32 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 100 0 0 {name=MSH3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
comment="holds the high-range gates at vcc in the low range"}
C {lab_pin.sym} 400 70 0 1 {name=l33 lab=vcc}
C {lab_pin.sym} 360 100 0 0 {name=l34 lab=hi}
C {lab_pin.sym} 400 130 0 1 {name=l35 lab=gate_hi}
C {lab_pin.sym} 400 100 0 1 {name=l36 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 100 0 0 {name=MSL1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
comment="pass gate, carries gate charge only"}
C {lab_pin.sym} 560 70 0 1 {name=l37 lab=iref}
C {lab_pin.sym} 520 100 0 0 {name=l38 lab=hi_b}
C {lab_pin.sym} 560 130 0 1 {name=l39 lab=gate_lo}
C {lab_pin.sym} 560 100 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=MSL2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
comment="pass gate, carries gate charge only"}
C {lab_pin.sym} 720 70 0 1 {name=l41 lab=iref}
C {lab_pin.sym} 680 100 0 0 {name=l42 lab=hi}
C {lab_pin.sym} 720 130 0 1 {name=l43 lab=gate_lo}
C {lab_pin.sym} 720 100 0 1 {name=l44 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 100 0 0 {name=MSL3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
comment="holds the low-range gate at vcc in the high range"}
C {lab_pin.sym} 880 70 0 1 {name=l45 lab=vcc}
C {lab_pin.sym} 840 100 0 0 {name=l46 lab=hi_b}
C {lab_pin.sym} 880 130 0 1 {name=l47 lab=gate_lo}
C {lab_pin.sym} 880 100 0 1 {name=l48 lab=vcc}
C {sg13g2_pr/cap_cpara.sym} 1040 -300 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X
comment="estimated gate line"}
C {lab_pin.sym} 1040 -330 0 0 {name=l49 lab=iref}
C {lab_pin.sym} 1040 -270 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 -300 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1140 -330 0 0 {name=l51 lab=gate_hi}
C {lab_pin.sym} 1140 -270 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 -300 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1240 -330 0 0 {name=l53 lab=gate_lo}
C {lab_pin.sym} 1240 -270 0 0 {name=l54 lab=vss}
