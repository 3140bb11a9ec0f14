* Column path: mux, clamps, reference mirror, replica timer, latches
.subckt column_path BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 RBL PBL DWL A0 A1 CLK PD PDB Q0 Q1 Q2 Q3 VDD VSS
xcolumns A0 A1 PDB s0 s1 s2 s3 sb0 sb1 sb2 sb3 VDD VSS col_predecoder
xbias vclamp PD PDB VDD VSS clamp_bias
xmirror rsn sn0 sn1 sn2 sn3 snr vpre nb PD PDB VDD VSS ref_mirror

* four output bits, bit b reads columns 4b to 4b+3
xmux0 BL0 BL1 BL2 BL3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 dl0 VDD VSS colmux4
xclamp0 sn0 dl0 vclamp vpre CLK DWL nb PDB VDD VSS bl_clamp
xsense0 sn0 rsn sae one_n0 zero_n0 VDD VSS sense_amp
xlatch0 one_n0 zero_n0 PDB Q0 VDD VSS output_latch

xmux1 BL4 BL5 BL6 BL7 s0 s1 s2 s3 sb0 sb1 sb2 sb3 dl1 VDD VSS colmux4
xclamp1 sn1 dl1 vclamp vpre CLK DWL nb PDB VDD VSS bl_clamp
xsense1 sn1 rsn sae one_n1 zero_n1 VDD VSS sense_amp
xlatch1 one_n1 zero_n1 PDB Q1 VDD VSS output_latch

xmux2 BL8 BL9 BL10 BL11 s0 s1 s2 s3 sb0 sb1 sb2 sb3 dl2 VDD VSS colmux4
xclamp2 sn2 dl2 vclamp vpre CLK DWL nb PDB VDD VSS bl_clamp
xsense2 sn2 rsn sae one_n2 zero_n2 VDD VSS sense_amp
xlatch2 one_n2 zero_n2 PDB Q2 VDD VSS output_latch

xmux3 BL12 BL13 BL14 BL15 s0 s1 s2 s3 sb0 sb1 sb2 sb3 dl3 VDD VSS colmux4
xclamp3 sn3 dl3 vclamp vpre CLK DWL nb PDB VDD VSS bl_clamp
xsense3 sn3 rsn sae one_n3 zero_n3 VDD VSS sense_amp
xlatch3 one_n3 zero_n3 PDB Q3 VDD VSS output_latch

* reference path, its mux copy always on while awake
* The clamp copy's equaliser has both ends on RSN and its sink held off (DWL input at VDD), so it only loads.
xmuxref RBL VSS VSS VSS PDB VSS VSS VSS PD VDD VDD VDD rdl VDD VSS colmux4
xclampref rsn rdl vclamp rsn CLK VDD nb PDB VDD VSS bl_clamp

* replica path: no copy current, so the replica cell discharges snr at the reference current
xmuxrep PBL VSS VSS VSS PDB VSS VSS VSS PD VDD VDD VDD pdl VDD VSS colmux4
xclamprep snr pdl vclamp vpre CLK VDD nb PDB VDD VSS bl_clamp
xtimer snr nb CLK PD sae VDD VSS sense_timer

* estimated wire loads
cw_s0 s0 VSS 8f
cw_s1 s1 VSS 8f
cw_s2 s2 VSS 8f
cw_s3 s3 VSS 8f
cw_sb0 sb0 VSS 8f
cw_sb1 sb1 VSS 8f
cw_sb2 sb2 VSS 8f
cw_sb3 sb3 VSS 8f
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
cw_vpre vpre VSS 8f
cw_nb nb VSS 8f
cw_vclamp vclamp VSS 8f
cw_sae sae VSS 8f
.ends
