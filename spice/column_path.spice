* Column path: mux, clamps and loads, reference mirror, replica timer, latches; the select lines come from the column predecoder
.subckt column_path BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 RBL PBL DWL S0 S1 S2 S3 SB0 SB1 SB2 SB3 CLK CLKN PD PDB Q0 Q1 Q2 Q3 VDD VSS
xbias vclamp PD PDB VDD VSS clamp_bias
xmirror rsn nb nbq nbt PD VDD VSS ref_mirror
xtimer snr nbt CLK CLKN PD PDB sae rst VDD VSS sense_timer

* bit b reads columns 4b to 4b+3
xmux0 BL0 BL1 BL2 BL3 S0 S1 S2 S3 SB0 SB1 SB2 SB3 dl0 VDD VSS colmux4
xclamp0 sn0 dl0 vclamp DWL nb PD PDB VDD VSS bl_clamp
xsense0 sn0 rsn rst one0 zero0 VDD VSS sense_amp
xlatch0 one0 zero0 PD Q0 VDD VSS output_latch

xmux1 BL4 BL5 BL6 BL7 S0 S1 S2 S3 SB0 SB1 SB2 SB3 dl1 VDD VSS colmux4
xclamp1 sn1 dl1 vclamp DWL nb PD PDB VDD VSS bl_clamp
xsense1 sn1 rsn rst one1 zero1 VDD VSS sense_amp
xlatch1 one1 zero1 PD Q1 VDD VSS output_latch

xmux2 BL8 BL9 BL10 BL11 S0 S1 S2 S3 SB0 SB1 SB2 SB3 dl2 VDD VSS colmux4
xclamp2 sn2 dl2 vclamp DWL nb PD PDB VDD VSS bl_clamp
xsense2 sn2 rsn rst one2 zero2 VDD VSS sense_amp
xlatch2 one2 zero2 PD Q2 VDD VSS output_latch

xmux3 BL12 BL13 BL14 BL15 S0 S1 S2 S3 SB0 SB1 SB2 SB3 dl3 VDD VSS colmux4
xclamp3 sn3 dl3 vclamp DWL nb PD PDB VDD VSS bl_clamp
xsense3 sn3 rsn rst one3 zero3 VDD VSS sense_amp
xlatch3 one3 zero3 PD Q3 VDD VSS output_latch

* reference line, its mux copy always on while awake and its sink held off
xmuxref RBL VSS VSS VSS PDB VSS VSS VSS PD VDD VDD VDD rdl VDD VSS colmux4
xclampref rsn rdl vclamp VDD nb PD PDB VDD VSS bl_clamp

* replica line, held at a quarter of the reference current in precharge
xmuxrep PBL VSS VSS VSS PDB VSS VSS VSS PD VDD VDD VDD pdl VDD VSS colmux4
xclamprep snr pdl vclamp DWL nbq PD PDB VDD VSS bl_clamp

* estimated wire loads
cw_s0 S0 VSS 8f
cw_s1 S1 VSS 8f
cw_s2 S2 VSS 8f
cw_s3 S3 VSS 8f
cw_sb0 SB0 VSS 8f
cw_sb1 SB1 VSS 8f
cw_sb2 SB2 VSS 8f
cw_sb3 SB3 VSS 8f
cw_dl0 dl0 VSS 3f
cw_dl1 dl1 VSS 3f
cw_dl2 dl2 VSS 3f
cw_dl3 dl3 VSS 3f
cw_rdl rdl VSS 3f
cw_pdl pdl VSS 3f
cw_sn0 sn0 VSS 2f
cw_sn1 sn1 VSS 2f
cw_sn2 sn2 VSS 2f
cw_sn3 sn3 VSS 2f
cw_snr snr VSS 2f
cw_rsn rsn VSS 8f
cw_nb nb VSS 8f
cw_nbq nbq VSS 4f
cw_nbt nbt VSS 4f
cw_vclamp vclamp VSS 8f
cw_rst rst VSS 10f
cw_one0 one0 VSS 1f
cw_zero0 zero0 VSS 1f
cw_one1 one1 VSS 1f
cw_zero1 zero1 VSS 1f
cw_one2 one2 VSS 1f
cw_zero2 zero2 VSS 1f
cw_one3 one3 VSS 1f
cw_zero3 zero3 VSS 1f
.ends
