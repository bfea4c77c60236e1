v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=bank}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vref}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vbp}
C {ipin.sym} -400 240 0 0 {name=p7 lab=en}
C {opin.sym} -400 280 0 0 {name=p8 lab=done}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.6u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=bank}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input pair, weak inversion, 3.6 um2 for offset} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.6u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=d2}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=vref}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input pair, matched to m1} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=d2}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=done}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {latch, takes the whole tail once done is high} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {cascode on vref, tail current blind to bank} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=st}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {first tail, about 9 ua} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=st}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {enable switch of both tails} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M7 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {diode load, low vsg for headroom at 1.08 v} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M8 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 270 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=d2}
C {lab_pin.sym} 420 330 0 0 {name=l31 sig_type=std_logic lab=d2}
C {lab_pin.sym} 420 300 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {diode load} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M9 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 270 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=d2}
C {lab_pin.sym} 820 330 0 0 {name=l35 sig_type=std_logic lab=d1}
C {lab_pin.sym} 820 300 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {cross load at half the diode, pins the off side to vdd} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M10 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 270 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 330 0 0 {name=l39 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1220 300 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {cross load} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M11 l=0.4u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=0.57p ps=7.36u pd=3.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 270 0 0 {name=l41 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1620 330 0 0 {name=l43 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 1620 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {second pair} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M12 l=0.4u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=0.57p ps=7.36u pd=3.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 270 0 0 {name=l45 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2020 330 0 0 {name=l47 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 2020 300 0 0 {name=l48 sig_type=std_logic lab=vss}
T {second pair} 1940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M13 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=cs2}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 630 0 0 {name=l51 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=vss}
T {cascode on vref} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M14 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 570 0 0 {name=l53 sig_type=std_logic lab=x2}
C {lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 630 0 0 {name=l55 sig_type=std_logic lab=st}
C {lab_pin.sym} 420 600 0 0 {name=l56 sig_type=std_logic lab=vss}
T {second tail, about 4.5 ua} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M15 l=0.15u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.255p ad=0.255p ps=2.18u pd=2.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 570 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l58 sig_type=std_logic lab=q1}
C {lab_pin.sym} 820 630 0 0 {name=l59 sig_type=std_logic lab=q1}
C {lab_pin.sym} 820 600 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {diode load} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M16 l=0.15u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.255p ad=0.255p ps=2.18u pd=2.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 570 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l62 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1220 630 0 0 {name=l63 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1220 600 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {diode load} 1140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M17 l=0.15u w=0.225u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0765p ad=0.0765p ps=1.13u pd=1.13u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 570 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l66 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1620 630 0 0 {name=l67 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1620 600 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {cross load, keeps the off mirror at zero} 1540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M18 l=0.15u w=0.225u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.0765p ad=0.0765p ps=1.13u pd=1.13u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 570 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l70 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2020 630 0 0 {name=l71 sig_type=std_logic lab=q2}
C {lab_pin.sym} 2020 600 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {cross load} 1940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M19 l=0.15u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.255p ad=0.255p ps=2.18u pd=2.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 870 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 930 0 0 {name=l75 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 900 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {copy of q1, conducts when below} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M20 l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 870 0 0 {name=l77 sig_type=std_logic lab=na}
C {lab_pin.sym} 380 900 0 0 {name=l78 sig_type=std_logic lab=na}
C {lab_pin.sym} 420 930 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l80 sig_type=std_logic lab=vss}
T {diode} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M21 l=0.15u w=1.8u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X as=0.432p ad=0.342p ps=5.28u pd=4.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 870 0 0 {name=l81 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 900 0 0 {name=l82 sig_type=std_logic lab=na}
C {lab_pin.sym} 820 930 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l84 sig_type=std_logic lab=vss}
T {pull-down, six unit fingers} 740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M22 l=0.15u w=4.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=1.08p ad=0.855p ps=8.88u pd=6.78u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 870 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l86 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1220 930 0 0 {name=l87 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 900 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {pull-up, six unit fingers} 1140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=M23 l=0.15u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.255p ad=0.255p ps=2.18u pd=2.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 870 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 900 0 0 {name=l90 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1620 930 0 0 {name=l91 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1620 900 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {dummy of m19, same current when above} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=M24 l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 870 0 0 {name=l93 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1980 900 0 0 {name=l94 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2020 930 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 900 0 0 {name=l96 sig_type=std_logic lab=vss}
T {dummy diode, same drain voltage as m19} 1940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1170 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1230 0 0 {name=l99 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 1200 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {holds out high while disabled} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1170 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l102 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 1230 0 0 {name=l103 sig_type=std_logic lab=done}
C {lab_pin.sym} 420 1200 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {output inverter, 10 ff load} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1170 0 0 {name=l105 sig_type=std_logic lab=done}
C {lab_pin.sym} 780 1200 0 0 {name=l106 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 1230 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l108 sig_type=std_logic lab=vss}
T {output inverter} 740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l109 sig_type=std_logic lab=d1}
C {lab_pin.sym} 0 1630 0 0 {name=l110 sig_type=std_logic lab=vss}
T {wire load} -40 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 1600 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 250 1570 0 0 {name=l111 sig_type=std_logic lab=d2}
C {lab_pin.sym} 250 1630 0 0 {name=l112 sig_type=std_logic lab=vss}
T {wire load} 210 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1600 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 1570 0 0 {name=l113 sig_type=std_logic lab=q1}
C {lab_pin.sym} 500 1630 0 0 {name=l114 sig_type=std_logic lab=vss}
T {wire load} 460 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 1600 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 750 1570 0 0 {name=l115 sig_type=std_logic lab=q2}
C {lab_pin.sym} 750 1630 0 0 {name=l116 sig_type=std_logic lab=vss}
T {wire load} 710 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1600 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 0 {name=l117 sig_type=std_logic lab=out}
C {lab_pin.sym} 1000 1630 0 0 {name=l118 sig_type=std_logic lab=vss}
T {wire load} 960 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 1600 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1250 1570 0 0 {name=l119 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 1250 1630 0 0 {name=l120 sig_type=std_logic lab=vss}
T {wire load} 1210 1650 0 0 0.2 0.2 {}
