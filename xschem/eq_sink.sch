v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=bank}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=vbn}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=vbc}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=hi_on}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=sink_on}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=done}
T {base sink, 20 ua for 10 mv/ns on 2 pf} -120 -120 0 0 0.2 0.2 {}
T {cascode keeps the current flat down to 0.7 v} -120 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=MC1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -30 0 0 {name=l_MC1_d lab=bank}
C {lab_pin.sym} -120 0 0 0 {name=l_MC1_g lab=vbc}
C {lab_pin.sym} -80 30 0 0 {name=l_MC1_s lab=ncas1}
C {lab_pin.sym} -80 0 0 0 {name=l_MC1_b lab=vss}
T {switch between cascode and mirror, so its gate charge never sees the bank} -120 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 70 0 0 {name=l_MS1_d lab=ncas1}
C {lab_pin.sym} -120 100 0 0 {name=l_MS1_g lab=sink_en}
C {lab_pin.sym} -80 130 0 0 {name=l_MS1_s lab=nmir1}
C {lab_pin.sym} -80 100 0 0 {name=l_MS1_b lab=vss}
T {mirror, 5 ua per um} -120 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 200 0 0 {name=MM1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 170 0 0 {name=l_MM1_d lab=nmir1}
C {lab_pin.sym} -120 200 0 0 {name=l_MM1_g lab=vbn}
C {lab_pin.sym} -80 230 0 0 {name=l_MM1_s lab=vss}
C {lab_pin.sym} -80 200 0 0 {name=l_MM1_b lab=vss}
T {range sink, 60 ua more for 8 pf} 180 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MC2 l=0.5u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=4.08p ad=4.08p ps=24.68u pd=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -30 0 0 {name=l_MC2_d lab=bank}
C {lab_pin.sym} 180 0 0 0 {name=l_MC2_g lab=vbc}
C {lab_pin.sym} 220 30 0 0 {name=l_MC2_s lab=ncas2}
C {lab_pin.sym} 220 0 0 0 {name=l_MC2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MS2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 70 0 0 {name=l_MS2_d lab=ncas2}
C {lab_pin.sym} 180 100 0 0 {name=l_MS2_g lab=sink_en_hi}
C {lab_pin.sym} 220 130 0 0 {name=l_MS2_s lab=nmir2}
C {lab_pin.sym} 220 100 0 0 {name=l_MS2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MM2 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=4.08p ad=4.08p ps=24.68u pd=24.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 0 {name=l_MM2_d lab=nmir2}
C {lab_pin.sym} 180 200 0 0 {name=l_MM2_g lab=vbn}
C {lab_pin.sym} 220 230 0 0 {name=l_MM2_s lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l_MM2_b lab=vss}
T {gating, sink_en = sink_on and not done} 480 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 30 0 0 {name=l_MP1_d lab=sink_off}
C {lab_pin.sym} 480 0 0 0 {name=l_MP1_g lab=sink_on}
C {lab_pin.sym} 520 -30 0 0 {name=l_MP1_s lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l_MP1_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 70 0 0 {name=l_MN1_d lab=sink_off}
C {lab_pin.sym} 480 100 0 0 {name=l_MN1_g lab=sink_on}
C {lab_pin.sym} 520 130 0 0 {name=l_MN1_s lab=vss}
C {lab_pin.sym} 520 100 0 0 {name=l_MN1_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -60 0 0 {name=MP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -30 0 0 {name=l_MP2_d lab=nor1}
C {lab_pin.sym} 680 -60 0 0 {name=l_MP2_g lab=done}
C {lab_pin.sym} 720 -90 0 0 {name=l_MP2_s lab=vdd}
C {lab_pin.sym} 720 -60 0 0 {name=l_MP2_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 20 0 0 {name=MP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 50 0 0 {name=l_MP3_d lab=sink_en}
C {lab_pin.sym} 680 20 0 0 {name=l_MP3_g lab=sink_off}
C {lab_pin.sym} 720 -10 0 0 {name=l_MP3_s lab=nor1}
C {lab_pin.sym} 720 20 0 0 {name=l_MP3_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 70 0 0 {name=l_MN2_d lab=sink_en}
C {lab_pin.sym} 680 100 0 0 {name=l_MN2_g lab=done}
C {lab_pin.sym} 720 130 0 0 {name=l_MN2_s lab=vss}
C {lab_pin.sym} 720 100 0 0 {name=l_MN2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 70 0 0 {name=l_MN3_d lab=sink_en}
C {lab_pin.sym} 780 100 0 0 {name=l_MN3_g lab=sink_off}
C {lab_pin.sym} 820 130 0 0 {name=l_MN3_s lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l_MN3_b lab=vss}
T {range gating, sink_en_hi = sink_en and hi_on} 480 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 260 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 290 0 0 {name=l_MP4_d lab=sink_en_b}
C {lab_pin.sym} 480 260 0 0 {name=l_MP4_g lab=sink_en}
C {lab_pin.sym} 520 230 0 0 {name=l_MP4_s lab=vdd}
C {lab_pin.sym} 520 260 0 0 {name=l_MP4_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 360 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 330 0 0 {name=l_MN4_d lab=sink_en_b}
C {lab_pin.sym} 480 360 0 0 {name=l_MN4_g lab=sink_en}
C {lab_pin.sym} 520 390 0 0 {name=l_MN4_s lab=vss}
C {lab_pin.sym} 520 360 0 0 {name=l_MN4_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 290 0 0 {name=l_MP5_d lab=hi_b}
C {lab_pin.sym} 580 260 0 0 {name=l_MP5_g lab=hi_on}
C {lab_pin.sym} 620 230 0 0 {name=l_MP5_s lab=vdd}
C {lab_pin.sym} 620 260 0 0 {name=l_MP5_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 330 0 0 {name=l_MN5_d lab=hi_b}
C {lab_pin.sym} 580 360 0 0 {name=l_MN5_g lab=hi_on}
C {lab_pin.sym} 620 390 0 0 {name=l_MN5_s lab=vss}
C {lab_pin.sym} 620 360 0 0 {name=l_MN5_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MP6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 230 0 0 {name=l_MP6_d lab=nor2}
C {lab_pin.sym} 680 200 0 0 {name=l_MP6_g lab=sink_en_b}
C {lab_pin.sym} 720 170 0 0 {name=l_MP6_s lab=vdd}
C {lab_pin.sym} 720 200 0 0 {name=l_MP6_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 280 0 0 {name=MP7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 310 0 0 {name=l_MP7_d lab=sink_en_hi}
C {lab_pin.sym} 680 280 0 0 {name=l_MP7_g lab=hi_b}
C {lab_pin.sym} 720 250 0 0 {name=l_MP7_s lab=nor2}
C {lab_pin.sym} 720 280 0 0 {name=l_MP7_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 360 0 0 {name=MN6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 330 0 0 {name=l_MN6_d lab=sink_en_hi}
C {lab_pin.sym} 680 360 0 0 {name=l_MN6_g lab=sink_en_b}
C {lab_pin.sym} 720 390 0 0 {name=l_MN6_s lab=vss}
C {lab_pin.sym} 720 360 0 0 {name=l_MN6_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=MN7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 330 0 0 {name=l_MN7_d lab=sink_en_hi}
C {lab_pin.sym} 780 360 0 0 {name=l_MN7_g lab=hi_b}
C {lab_pin.sym} 820 390 0 0 {name=l_MN7_s lab=vss}
C {lab_pin.sym} 820 360 0 0 {name=l_MN7_b lab=vss}
T {wire loads} 1000 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l1 lab=bank}
C {lab_pin.sym} 1000 30 0 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1060 0 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l3 lab=sink_en}
C {lab_pin.sym} 1060 30 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 0 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l5 lab=sink_en_hi}
C {lab_pin.sym} 1120 30 0 0 {name=l6 lab=vss}
