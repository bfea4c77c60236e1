* bench stand-in for the aes-ccm engine on vdde
* each lane fires on the rising clock edge while its data bit is high, so the
* charge of an edge is the binary code of the six bits times cunit times vdde
.subckt eq_engine vdde vss clk d0 d1 d2 d3 d4 d5 cunit=10f
xclock clk_e clk vdde vss sg13g2_buf_2
xgate0 fire0 clk_e d0 vdde vss sg13g2_and2_1
xgate1 fire1 clk_e d1 vdde vss sg13g2_and2_1
xgate2 fire2 clk_e d2 vdde vss sg13g2_and2_1
xgate3 fire3 clk_e d3 vdde vss sg13g2_and2_1
xgate4 fire4 clk_e d4 vdde vss sg13g2_and2_1
xgate5 fire5 clk_e d5 vdde vss sg13g2_and2_1
xdrive0 out0 fire0 vdde vss sg13g2_buf_1
xdrive1 out1 fire1 vdde vss sg13g2_buf_1
xdrive2 out2 fire2 vdde vss sg13g2_buf_2
xdrive3 out3 fire3 vdde vss sg13g2_buf_2
xdrive4 out4 fire4 vdde vss sg13g2_buf_4
xdrive5 out5 fire5 vdde vss sg13g2_buf_8
cload0 out0 vss {1*cunit}
cload1 out1 vss {2*cunit}
cload2 out2 vss {4*cunit}
cload3 out3 vss {8*cunit}
cload4 out4 vss {16*cunit}
cload5 out5 vss {32*cunit}
.ends eq_engine
