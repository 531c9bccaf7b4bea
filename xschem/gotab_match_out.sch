v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COLLECTOR FEED AND PI MATCH} 0 -220 0 0 0.3 0.3 {}
T {SUPPLY DECOUPLING} 700 -220 0 0 0.3 0.3 {}
T {The collector sees 10.5 ohm at the carrier and 7 ohm at twice it, which holds the peak Vce into a 3:1 load.
RF drops the collector supply as the output current rises, so the peak Vce is held where the gain is highest.
RSN and CSN damp the package inductance against the decoupling.} 0 -320 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=pwr_out}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=rfout}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=vcc}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=vss}
C {gotab_ind.sym} 40 -100 0 0 {name=LF l=1.4n spiceprefix=X
comment="1.4 nH feed, 1.1 ohm at DC"}
C {lab_pin.sym} 40 -130 0 0 {name=l1 lab=feed}
C {lab_pin.sym} 40 -70 0 0 {name=l2 lab=pwr_out}
C {sg13g2_pr/cap_cmim.sym} 140 -100 0 0 {name=C1 model=cap_cmim w=65e-6 l=65e-6 m=1 spiceprefix=X
comment="6.3 pF shunt at the collector, 7 ohm at twice the carrier"}
C {lab_pin.sym} 140 -130 0 0 {name=l3 lab=pwr_out}
C {lab_pin.sym} 140 -70 0 0 {name=l4 lab=vss}
C {gotab_ind.sym} 260 -100 0 0 {name=L2 l=1.42n spiceprefix=X
comment="1.42 nH series, with C3 brings the 50 ohm load to 10.5 ohm at the collector at the carrier"}
C {lab_pin.sym} 260 -130 0 0 {name=l5 lab=pwr_out}
C {lab_pin.sym} 260 -70 0 0 {name=l6 lab=mid}
C {sg13g2_pr/cap_cmim.sym} 360 -100 0 0 {name=C3 model=cap_cmim w=46e-6 l=46e-6 m=1 spiceprefix=X
comment="3.2 pF shunt at the load side"}
C {lab_pin.sym} 360 -130 0 0 {name=l7 lab=mid}
C {lab_pin.sym} 360 -70 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 460 -100 0 0 {name=CB model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X
comment="5.4 pF DC block"}
C {lab_pin.sym} 460 -130 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 460 -70 0 0 {name=l10 lab=rfout}
C {sg13g2_pr/cap_cmim.sym} 740 -100 0 0 {name=CD[12:0] model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X
comment="13 x 8.4 pF on vcc for the core's own supply"}
C {lab_pin.sym} 740 -130 0 0 {name=l11 lab=vcc}
C {lab_pin.sym} 740 -70 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rsil.sym} 860 -100 0 0 {name=RSN w=20e-6 l=8e-6 model=rsil body=vss spiceprefix=X b=0 m=1
comment="3.2 ohm, near the 3 ohm of the 1 nH package against the decoupling"}
C {lab_pin.sym} 860 -130 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} 860 -70 0 0 {name=l14 lab=snubber}
C {sg13g2_pr/cap_cmim.sym} 960 -100 0 0 {name=CSN[39:0] model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X
comment="40 x 8.4 pF, three times the decoupling, so the snubber damps the 480 MHz package resonance"}
C {lab_pin.sym} 960 -130 0 0 {name=l15 lab=snubber}
C {lab_pin.sym} 960 -70 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rsil.sym} 1080 -100 0 0 {name=RF[3:0] w=50e-6 l=60e-6 model=rsil body=vss spiceprefix=X b=0 m=1
comment="4 x 8.4 ohm, 2.1 ohm together, 0.14 V at the fixed drive at ff_passives_wcs; 147 contacts an end, 176 mA against 97 mA at -4 dBm"}
C {lab_pin.sym} 1080 -130 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 1080 -70 0 0 {name=l18 lab=feed}
C {sg13g2_pr/cap_cmim.sym} 1180 -100 0 0 {name=CF[7:0] model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X
comment="8 x 8.4 pF at the feed's cold end. Four left gain_hi at ss_passives_bcs 0.07 dB lower with a 1.45 ohm feed"}
C {lab_pin.sym} 1180 -130 0 0 {name=l19 lab=feed}
C {lab_pin.sym} 1180 -70 0 0 {name=l20 lab=vss}
