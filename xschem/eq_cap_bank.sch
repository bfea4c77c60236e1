v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=bank}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=bank6}
T {1 pf units of 25.8 um square, two on bank and six on bank6} -120 -120 0 0 0.2 0.2 {}
T {bottom plates on vss, so the plate parasitic sits on ground} -120 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -20 0 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -20 -30 0 0 {name=lt1 lab=bank}
C {lab_pin.sym} -20 30 0 0 {name=lb1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 60 0 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 -30 0 0 {name=lt2 lab=bank}
C {lab_pin.sym} 60 30 0 0 {name=lb2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 140 0 0 0 {name=C3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 140 -30 0 0 {name=lt3 lab=bank6}
C {lab_pin.sym} 140 30 0 0 {name=lb3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 220 0 0 0 {name=C4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=lt4 lab=bank6}
C {lab_pin.sym} 220 30 0 0 {name=lb4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C5 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=lt5 lab=bank6}
C {lab_pin.sym} 300 30 0 0 {name=lb5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 380 0 0 0 {name=C6 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=lt6 lab=bank6}
C {lab_pin.sym} 380 30 0 0 {name=lb6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=C7 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=lt7 lab=bank6}
C {lab_pin.sym} 460 30 0 0 {name=lb7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 540 0 0 0 {name=C8 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=lt8 lab=bank6}
C {lab_pin.sym} 540 30 0 0 {name=lb8 lab=vss}
T {top-plate wiring} 600 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 0 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l1 lab=bank}
C {lab_pin.sym} 640 30 0 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l3 lab=bank6}
C {lab_pin.sym} 700 30 0 0 {name=l4 lab=vss}
