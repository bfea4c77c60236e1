v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=ibias}
C {opin.sym} -300 -300 0 0 {name=p4 lab=vbn}
C {opin.sym} -300 -260 0 0 {name=p5 lab=vbc}
C {opin.sym} -300 -220 0 0 {name=p6 lab=vbp}
T {reference diode, 5 ua per um at l=1u} -120 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 40 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 10 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -120 40 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -80 70 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -80 40 0 0 {name=l4 lab=vss}
T {gate line filter, 5 kohm with 1 pf} 20 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 40 0 0 {name=R1 w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 10 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 40 70 0 0 {name=l6 lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 120 40 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 10 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 120 70 0 0 {name=l8 lab=vss}
T {vbp branch, 5 ua} -120 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 240 0 0 {name=M2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 210 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} -120 240 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} -80 270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -80 240 0 0 {name=l12 lab=vss}
T {pmos diode, 2.5 ua per um at l=1u} -120 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 160 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 130 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -120 160 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} -80 190 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} -80 160 0 0 {name=l16 lab=vdd}
T {cascode branch, 5 ua} 20 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 160 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 130 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 80 160 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 120 190 0 0 {name=l19 lab=vbc}
C {lab_pin.sym} 120 160 0 0 {name=l20 lab=vdd}
T {long diode sets vbc near vbn + 0.2 v} 20 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 240 0 0 {name=M5 l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 210 0 0 {name=l21 lab=vbc}
C {lab_pin.sym} 80 240 0 0 {name=l22 lab=vbc}
C {lab_pin.sym} 120 270 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 120 240 0 0 {name=l24 lab=vss}
T {wire loads to three cells} 220 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 200 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 240 170 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 240 230 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 200 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l27 lab=vbc}
C {lab_pin.sym} 300 230 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 200 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 360 170 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 360 230 0 0 {name=l30 lab=vss}
