* agofloat: 256-bit floating-gate read macro, 16 x 16 cells read 4 bits at a time
.include cell_array.spice
.include row_decoder.spice
.include column_path.spice

.subckt agofloat VDD VSS PD CLK A0 A1 A2 A3 A4 A5 Q0 Q1 Q2 Q3
xbuffer CLK PD clki clkn pdi pdb VDD VSS control_buffer

xrows A2 A3 A4 A5 clki pdi pdb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15 dwl dcg rwl rcg VDD VSS row_decoder

* SL is tied to VSS for reads; the program and erase path will drive it
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl pbl
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl rwl
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15 dcg rcg VSS VSS cell_array

xselect A0 A1 pdb s0 s1 s2 s3 sb0 sb1 sb2 sb3 VDD VSS col_predecoder
xcolumns bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl pbl dwl
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 clki clkn pdi pdb Q0 Q1 Q2 Q3 VDD VSS column_path

* estimated wire loads
cw_clki clki VSS 20f
cw_clkn clkn VSS 5f
cw_pdi pdi VSS 20f
cw_pdb pdb VSS 20f
cw_s0 s0 VSS 8f
cw_s1 s1 VSS 8f
cw_s2 s2 VSS 8f
cw_s3 s3 VSS 8f
cw_sb0 sb0 VSS 8f
cw_sb1 sb1 VSS 8f
cw_sb2 sb2 VSS 8f
cw_sb3 sb3 VSS 8f
.ends
