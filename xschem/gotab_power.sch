v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {GROUP A, 16 FINGERS} 0 -420 0 0 0.3 0.3 {}
T {GROUP B, 16 FINGERS} 0 -120 0 0 0.3 0.3 {}
T {REPLICAS} 0 180 0 0 0.3 0.3 {}
T {RANGE SWITCHING} 700 180 0 0 0.3 0.3 {}
T {Replica units are Nx 1 against Nx 5 fingers with five times the ballast. The drawn ratio is 80/16 = 5 in both groups, so group A runs at group B's density in the high range.
RFO and CFO put shunt feedback around the stage, which holds K above 1 near 2 GHz at the fast and cold corner.} 0 -520 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=rep_a}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=rep_b}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=hi}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=hi_b}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rsil.sym} 40 -300 0 0 {name=RSA w=10e-6 l=2e-6 model=rsil body=vss spiceprefix=X b=0 m=1
comment="2.3 ohm, group A needs little damping"}
C {lab_pin.sym} 40 -330 0 0 {name=l1 lab=in}
C {lab_pin.sym} 40 -270 0 0 {name=l2 lab=couple_a}
C {sg13g2_pr/cap_cmim.sym} 140 -300 0 0 {name=CCA model=cap_cmim w=56e-6 l=56e-6 m=1 spiceprefix=X
comment="4.6 pF coupling, 14 ohm at the carrier, sized for the low range's gain"}
C {lab_pin.sym} 140 -330 0 0 {name=l3 lab=couple_a}
C {lab_pin.sym} 140 -270 0 0 {name=l4 lab=base_a}
C {sg13g2_pr/npn13G2.sym} 280 -300 0 0 {name=QA[15:0] model=npn13G2 spiceprefix=X Nx=5
comment="0.2 mA idle, 4 mA peak a finger in the high range"}
C {lab_pin.sym} 300 -330 0 1 {name=l5 lab=out}
C {lab_pin.sym} 260 -300 0 0 {name=l6 lab=base_a}
C {lab_pin.sym} 300 -270 0 1 {name=l7 lab=emit_a[15:0]}
C {lab_pin.sym} 300 -300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rsil.sym} 440 -300 0 0 {name=REA[15:0] w=5.6e-6 l=10.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1
comment="15 ohm ballast, 60 mV at the peak current. 5.6 um wide so each end's contact bar carries 4.8 mA"}
C {lab_pin.sym} 440 -330 0 0 {name=l9 lab=emit_a[15:0]}
C {lab_pin.sym} 440 -270 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rsil.sym} 560 -300 0 0 {name=RFA[15:0] w=0.5e-6 l=100e-6 model=rsil body=vss spiceprefix=X b=0 m=1
comment="1.4 kohm base feed: avalanche current drops under 20 mV"}
C {lab_pin.sym} 560 -330 0 0 {name=l11 lab=rep_a}
C {lab_pin.sym} 560 -270 0 0 {name=l12 lab=base_a}
C {sg13g2_pr/rsil.sym} 40 0 0 0 {name=RSB w=10e-6 l=3e-6 model=rsil body=vss spiceprefix=X b=0 m=1
comment="3 ohm, a little damping on group B"}
C {lab_pin.sym} 40 -30 0 0 {name=l13 lab=in}
C {lab_pin.sym} 40 30 0 0 {name=l14 lab=couple_b}
C {sg13g2_pr/cap_cmim.sym} 140 0 0 0 {name=CCB model=cap_cmim w=49e-6 l=49e-6 m=1 spiceprefix=X
comment="3.6 pF coupling, 18 ohm at the carrier"}
C {lab_pin.sym} 140 -30 0 0 {name=l15 lab=couple_b}
C {lab_pin.sym} 140 30 0 0 {name=l16 lab=base_b}
C {sg13g2_pr/npn13G2.sym} 280 0 0 0 {name=QB[15:0] model=npn13G2 spiceprefix=X Nx=5
comment="0.2 mA idle, 4 mA peak a finger in the high range"}
C {lab_pin.sym} 300 -30 0 1 {name=l17 lab=out}
C {lab_pin.sym} 260 0 0 0 {name=l18 lab=base_b}
C {lab_pin.sym} 300 30 0 1 {name=l19 lab=emit_b[15:0]}
C {lab_pin.sym} 300 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/rsil.sym} 440 0 0 0 {name=REB[15:0] w=5.6e-6 l=10.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1
comment="15 ohm ballast, 5.6 um wide for 4.8 mA through each end's contact bar"}
C {lab_pin.sym} 440 -30 0 0 {name=l21 lab=emit_b[15:0]}
C {lab_pin.sym} 440 30 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rsil.sym} 560 0 0 0 {name=RFB[15:0] w=0.5e-6 l=100e-6 model=rsil body=vss spiceprefix=X b=0 m=1
comment="1.4 kohm base feed"}
C {lab_pin.sym} 560 -30 0 0 {name=l23 lab=rep_b}
C {lab_pin.sym} 560 30 0 0 {name=l24 lab=base_b}
C {sg13g2_pr/npn13G2.sym} 60 300 0 0 {name=QRA[15:0] model=npn13G2 spiceprefix=X Nx=1
comment="16 units against 16 x Nx 5. Group A's 16 fingers keep the low range's overdrive current within each finger's metal"}
C {lab_pin.sym} 80 270 0 1 {name=l25 lab=rep_a}
C {lab_pin.sym} 40 300 0 0 {name=l26 lab=rep_a}
C {lab_pin.sym} 80 330 0 1 {name=l27 lab=emit_ra[15:0]}
C {lab_pin.sym} 80 300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/rsil.sym} 180 300 0 0 {name=RERA[15:0] w=0.5e-6 l=4.2e-6 model=rsil body=vss spiceprefix=X b=0 m=1
comment="75 ohm, five times a finger's ballast"}
C {lab_pin.sym} 180 270 0 0 {name=l29 lab=emit_ra[15:0]}
C {lab_pin.sym} 180 330 0 0 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 300 0 0 {name=QRB[15:0] model=npn13G2 spiceprefix=X Nx=1
comment="16 units against 16 x Nx 5, so the replicas weigh 1/32 in the mirror spread"}
C {lab_pin.sym} 320 270 0 1 {name=l31 lab=rep_b}
C {lab_pin.sym} 280 300 0 0 {name=l32 lab=rep_b}
C {lab_pin.sym} 320 330 0 1 {name=l33 lab=emit_rb[15:0]}
C {lab_pin.sym} 320 300 0 1 {name=l34 lab=vss}
C {sg13g2_pr/rsil.sym} 420 300 0 0 {name=RERB[15:0] w=0.5e-6 l=4.2e-6 model=rsil body=vss spiceprefix=X b=0 m=1
comment="75 ohm"}
C {lab_pin.sym} 420 270 0 0 {name=l35 lab=emit_rb[15:0]}
C {lab_pin.sym} 420 330 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 540 300 0 0 {name=CRA model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X
comment="2.0 pF bypass. A larger one quietens rep_a further but costs boost benefit"}
C {lab_pin.sym} 540 270 0 0 {name=l37 lab=rep_a}
C {lab_pin.sym} 540 330 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 740 300 0 0 {name=CRB model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X
comment="0.15 pF bypass, opened in the low range. Sixteen replica units already hold rep_b at the carrier, and a larger bypass costs boost benefit"}
C {lab_pin.sym} 740 270 0 0 {name=l39 lab=rep_b}
C {lab_pin.sym} 740 330 0 0 {name=l40 lab=bypass_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MSW w=60u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
comment="about 4 ohm on, small beside CRB's 18 ohm"}
C {lab_pin.sym} 860 370 0 1 {name=l41 lab=bypass_b}
C {lab_pin.sym} 820 400 0 0 {name=l42 lab=hi}
C {lab_pin.sym} 860 430 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 860 400 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rsil.sym} 1000 300 0 0 {name=RPD w=0.5e-6 l=140e-6 model=rsil body=vss spiceprefix=X b=0 m=1
comment="about 2 kohm: group B bases keep a DC path in the low range"}
C {lab_pin.sym} 1000 270 0 0 {name=l45 lab=rep_b}
C {lab_pin.sym} 1000 330 0 0 {name=l46 lab=pulldown_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MPD w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
comment="minimum switch, the rsil sets the resistance"}
C {lab_pin.sym} 1120 370 0 1 {name=l47 lab=pulldown_b}
C {lab_pin.sym} 1080 400 0 0 {name=l48 lab=hi_b}
C {lab_pin.sym} 1120 430 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1120 400 0 1 {name=l50 lab=vss}
T {SHUNT FEEDBACK} 700 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 740 0 0 0 {name=RFO w=1e-6 l=60e-6 model=rsil body=vss spiceprefix=X b=0 m=1
comment="425 ohm, lifts K at fast_cold from 0.52 to above 1.2 for 1.9 dB of gain"}
C {lab_pin.sym} 740 -30 0 0 {name=l61 lab=out}
C {lab_pin.sym} 740 30 0 0 {name=l62 lab=feedback}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=CFO model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X
comment="0.6 pF DC block"}
C {lab_pin.sym} 840 -30 0 0 {name=l63 lab=feedback}
C {lab_pin.sym} 840 30 0 0 {name=l64 lab=feedback_sw}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MFB w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
comment="opens the feedback in the low range, where K needs none and the gain does"}
C {lab_pin.sym} 980 -30 0 1 {name=l65 lab=feedback_sw}
C {lab_pin.sym} 940 0 0 0 {name=l66 lab=hi}
C {lab_pin.sym} 980 30 0 1 {name=l67 lab=in}
C {lab_pin.sym} 980 0 0 1 {name=l68 lab=vss}
