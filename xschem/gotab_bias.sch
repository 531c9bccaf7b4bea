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
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -300 0 0 {name=MA w=120u l=1u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X
comment="150 uA, about half of replica A in the low range"}
C {lab_pin.sym} 280 -330 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 240 -300 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 280 -270 0 1 {name=l7 lab=ref_a}
C {lab_pin.sym} 280 -300 0 1 {name=l8 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -300 0 0 {name=MAH w=120u l=1u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X
comment="150 uA more in the high range, where group A's fingers run at group B's density"}
C {lab_pin.sym} 440 -330 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 400 -300 0 0 {name=l10 lab=gate_hi}
C {lab_pin.sym} 440 -270 0 1 {name=l11 lab=ref_a}
C {lab_pin.sym} 440 -300 0 1 {name=l12 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -300 0 0 {name=MB w=240u l=1u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X
comment="300 uA, about half of replica B's 16 units, high range only"}
C {lab_pin.sym} 600 -330 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 560 -300 0 0 {name=l14 lab=gate_hi}
C {lab_pin.sym} 600 -270 0 1 {name=l15 lab=ref_b}
C {lab_pin.sym} 600 -300 0 1 {name=l16 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -300 0 0 {name=MDR w=200u l=1u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X
comment="250 uA into the driver's 16 replica units in the high range, 1.0 mA of driver. The lower bias raises the driver's DC rise under drive, which gives the boost its lift at less spread"}
C {lab_pin.sym} 760 -330 0 1 {name=l17 lab=vcc}
C {lab_pin.sym} 720 -300 0 0 {name=l18 lab=gate_hi}
C {lab_pin.sym} 760 -270 0 1 {name=l19 lab=drv}
C {lab_pin.sym} 760 -300 0 1 {name=l20 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MDL w=240u l=1u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X
comment="about 350 uA at 27 C into the driver replica in the low range, rising with temperature"}
C {lab_pin.sym} 920 -330 0 1 {name=l21 lab=vcc}
C {lab_pin.sym} 880 -300 0 0 {name=l22 lab=tref}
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
T {TEMPERATURE LEG} 0 300 0 0 0.3 0.3 {}
T {The diode QT takes what RT leaves of the leg's current. RT draws VBE / RT, which falls with temperature,
so the diode current rises with it. At the wcs resistor corner RT draws less, which helps the slow corners.} 0 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 400 0 0 {name=MTI w=25u l=1u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
comment="31 uA from iref into the cell, low range only"}
C {lab_pin.sym} 80 370 0 1 {name=l70 lab=vcc}
C {lab_pin.sym} 40 400 0 0 {name=l71 lab=gate_lo}
C {lab_pin.sym} 80 430 0 1 {name=l72 lab=tnode}
C {lab_pin.sym} 80 400 0 1 {name=l73 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 220 400 0 0 {name=QT[3:0] model=npn13G2 spiceprefix=X Nx=1
comment="diode of the cell, four units against the mirror's eight for matching"}
C {lab_pin.sym} 240 370 0 1 {name=l74 lab=tnode}
C {lab_pin.sym} 200 400 0 0 {name=l75 lab=tnode}
C {lab_pin.sym} 240 430 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 240 400 0 1 {name=l77 lab=vss}
C {sg13g2_pr/rppd.sym} 340 400 0 0 {name=RT w=0.5e-6 l=84e-6 model=rppd body=vss spiceprefix=X b=0 m=1
comment="about 44 kohm, takes VBE / RT (near 16 uA at 27 C), over half the cell current, so the diode current rises steeply with temperature"}
C {lab_pin.sym} 340 370 0 0 {name=l78 lab=tnode}
C {lab_pin.sym} 340 430 0 0 {name=l79 lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 400 0 0 {name=QTM[7:0] model=npn13G2 spiceprefix=X Nx=1
comment="mirrors twice the diode current"}
C {lab_pin.sym} 480 370 0 1 {name=l80 lab=tref}
C {lab_pin.sym} 440 400 0 0 {name=l81 lab=tnode}
C {lab_pin.sym} 480 430 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 480 400 0 1 {name=l83 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 400 0 0 {name=MT w=20u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
comment="reference diode of the low-range driver leg, at the leg's density"}
C {lab_pin.sym} 640 370 0 1 {name=l84 lab=vcc}
C {lab_pin.sym} 600 400 0 0 {name=l85 lab=tref}
C {lab_pin.sym} 640 430 0 1 {name=l86 lab=tref}
C {lab_pin.sym} 640 400 0 1 {name=l87 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=MTU w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
comment="holds tref at vcc in the high range"}
C {lab_pin.sym} 800 370 0 1 {name=l88 lab=vcc}
C {lab_pin.sym} 760 400 0 0 {name=l89 lab=hi_b}
C {lab_pin.sym} 800 430 0 1 {name=l90 lab=tref}
C {lab_pin.sym} 800 400 0 1 {name=l91 lab=vcc}
