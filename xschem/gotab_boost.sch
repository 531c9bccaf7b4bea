v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AVERAGING} 0 -220 0 0 0.3 0.3 {}
T {BOOST MIRROR} 420 -220 0 0 0.3 0.3 {}
T {BOOST_B GATE SWITCH} 0 20 0 0 0.3 0.3 {}
T {The sense current is averaged ahead of the diode, since the carrier on it is several times its DC step.
Mirror devices are 4 um fingers at l = 0.8 um, 5.3 pF of gates on the diode: at 1 um they settle too slowly, at 0.5 um the legs leave saturation under the carrier at slow_cold.} 0 -320 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=sense}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=boost_a}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=boost_b}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=avg}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=hi}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=hi_b}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=vcc}
C {iopin.sym} -300 10 0 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 40 -100 0 0 {name=CS model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X
comment="0.34 pF, first pole near 0.2 ns with the diode"}
C {lab_pin.sym} 40 -130 0 0 {name=l1 lab=sense}
C {lab_pin.sym} 40 -70 0 0 {name=l2 lab=vss}
C {sg13g2_pr/rsil.sym} 140 -100 0 0 {name=RS w=2.4e-6 l=25.65e-6 model=rsil body=vss spiceprefix=X b=0 m=1
comment="78 ohm, small so the sense collector stays out of saturation. 2.4 um wide for 1.81 mA through the seven contacts of each end"}
C {lab_pin.sym} 140 -130 0 0 {name=l3 lab=sense}
C {lab_pin.sym} 140 -70 0 0 {name=l4 lab=diode}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -100 0 0 {name=MD w=128u l=0.8u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
comment="diode, low Vsg keeps the sense collector above 0.5 V. 32 fingers for the driver's 1.0 mA, so the legs keep their idle current and the step under drive grows by a sixth"}
C {lab_pin.sym} 260 -130 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 220 -100 0 0 {name=l6 lab=diode}
C {lab_pin.sym} 260 -70 0 1 {name=l7 lab=diode}
C {lab_pin.sym} 260 -100 0 1 {name=l8 lab=vcc}
C {sg13g2_pr/rsil.sym} 340 -100 0 0 {name=RA w=1e-6 l=5e-6 model=rsil body=vss spiceprefix=X b=0 m=1
comment="38 ohm, second pole near 0.2 ns with the mirror gates"}
C {lab_pin.sym} 340 -130 0 0 {name=l9 lab=diode}
C {lab_pin.sym} 340 -70 0 0 {name=l10 lab=avg}
C {sg13g2_pr/cap_cmim.sym} 440 -100 0 0 {name=CA model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X
comment="0.22 pF beside the mirror gates"}
C {lab_pin.sym} 440 -130 0 0 {name=l11 lab=avg}
C {lab_pin.sym} 440 -70 0 0 {name=l12 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -100 0 0 {name=MA w=136u l=0.8u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X
comment="17/16 of the diode, about half of replica A's idle current in the low range, where the driver's idle current is not cut"}
C {lab_pin.sym} 580 -130 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 540 -100 0 0 {name=l14 lab=avg}
C {lab_pin.sym} 580 -70 0 1 {name=l15 lab=boost_a}
C {lab_pin.sym} 580 -100 0 1 {name=l16 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -100 0 0 {name=MB w=332u l=0.8u ng=83 m=1 model=sg13_lv_pmos spiceprefix=X
comment="83/32 of the diode, about half of replica B's idle current over its 16 units"}
C {lab_pin.sym} 740 -130 0 1 {name=l17 lab=vcc}
C {lab_pin.sym} 700 -100 0 0 {name=l18 lab=gate_b}
C {lab_pin.sym} 740 -70 0 1 {name=l19 lab=boost_b}
C {lab_pin.sym} 740 -100 0 1 {name=l20 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -100 0 0 {name=MAH w=200u l=0.8u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X
comment="high range only, with MA 84 fingers, as many as MB, so the two groups get the same boost"}
C {lab_pin.sym} 900 -130 0 1 {name=lah1 lab=vcc}
C {lab_pin.sym} 860 -100 0 0 {name=lah2 lab=gate_b}
C {lab_pin.sym} 900 -70 0 1 {name=lah3 lab=boost_a}
C {lab_pin.sym} 900 -100 0 1 {name=lah4 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 120 0 0 {name=MSB1 w=40u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
comment="pass gate, carries gate charge only. 90 ohm with MSB2 at mid-supply into the 3.8 pF of MB and MAH, so gate_b follows avg within 0.6 ns"}
C {lab_pin.sym} 80 90 0 1 {name=l21 lab=avg}
C {lab_pin.sym} 40 120 0 0 {name=l22 lab=hi}
C {lab_pin.sym} 80 150 0 1 {name=l23 lab=gate_b}
C {lab_pin.sym} 80 120 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 120 0 0 {name=MSB2 w=40u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
comment="pass gate, as MSB1"}
C {lab_pin.sym} 240 90 0 1 {name=l25 lab=avg}
C {lab_pin.sym} 200 120 0 0 {name=l26 lab=hi_b}
C {lab_pin.sym} 240 150 0 1 {name=l27 lab=gate_b}
C {lab_pin.sym} 240 120 0 1 {name=l28 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 120 0 0 {name=MSB3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
comment="holds boost_b off in the low range"}
C {lab_pin.sym} 400 90 0 1 {name=l29 lab=vcc}
C {lab_pin.sym} 360 120 0 0 {name=l30 lab=hi}
C {lab_pin.sym} 400 150 0 1 {name=l31 lab=gate_b}
C {lab_pin.sym} 400 120 0 1 {name=l32 lab=vcc}
