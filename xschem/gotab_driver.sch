v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DRIVER AND SENSE} 0 -220 0 0 0.3 0.3 {}
T {DRIVER REPLICA} 400 -220 0 0 0.3 0.3 {}
T {SHUNT FEEDBACK} 800 -220 0 0 0.3 0.3 {}
T {Every unit is its own instance: the kit draws each npn13G2 area with its own 10% sigma, whatever its Nx.} 0 -300 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=sense}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=drv}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vss}
C {sg13g2_pr/npn13G2.sym} 60 -100 0 0 {name=QD[15:0] model=npn13G2 spiceprefix=X Nx=4
comment="16 x Nx 4, about 1.4 mA quiescent, 4 mA at the fixed drive"}
C {lab_pin.sym} 80 -130 0 1 {name=l1 lab=out}
C {lab_pin.sym} 40 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 80 -70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 80 -100 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 220 -100 0 0 {name=QS[7:0] model=npn13G2 spiceprefix=X Nx=1
comment="8 units of 64: sense current is 1/8 of the driver's"}
C {lab_pin.sym} 240 -130 0 1 {name=l5 lab=sense}
C {lab_pin.sym} 200 -100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 240 -70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 240 -100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 -100 0 0 {name=QR[15:0] model=npn13G2 spiceprefix=X Nx=1
comment="16 units of 64 sets the driver at 4 times drv. Sixteen in place of eight halve the replica's share of the quiescent spread"}
C {lab_pin.sym} 480 -130 0 1 {name=l9 lab=drv}
C {lab_pin.sym} 440 -100 0 0 {name=l10 lab=drv}
C {lab_pin.sym} 480 -70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 480 -100 0 1 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 -100 0 0 {name=CR model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X
comment="0.6 pF holds the replica node at RF"}
C {lab_pin.sym} 580 -130 0 0 {name=l13 lab=drv}
C {lab_pin.sym} 580 -70 0 0 {name=l14 lab=vss}
C {sg13g2_pr/rsil.sym} 680 -100 0 0 {name=RB w=0.5e-6 l=20e-6 model=rsil body=vss spiceprefix=X b=0 m=1
comment="300 ohm base feed, 2 mV drop at full base current"}
C {lab_pin.sym} 680 -130 0 0 {name=l15 lab=drv}
C {lab_pin.sym} 680 -70 0 0 {name=l16 lab=in}
C {sg13g2_pr/rsil.sym} 860 -100 0 0 {name=RF w=0.5e-6 l=140e-6 model=rsil body=vss spiceprefix=X b=0 m=1
comment="1.96 kohm sets the driver gain and its input match. Twice the first cut's, which the drawn core's wiring needed for gain"}
C {lab_pin.sym} 860 -130 0 0 {name=l17 lab=out}
C {lab_pin.sym} 860 -70 0 0 {name=l18 lab=fb}
C {sg13g2_pr/cap_cmim.sym} 960 -100 0 0 {name=CF model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X
comment="0.25 pF, 260 ohm at the carrier against RF. With RF it sets how fast the driver's bias follows the drive, which the boost settling sees"}
C {lab_pin.sym} 960 -130 0 0 {name=l19 lab=fb}
C {lab_pin.sym} 960 -70 0 0 {name=l20 lab=in}
