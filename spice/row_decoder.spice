* Row decoder: two CLK-gated 2-to-4 predecoders, 16 row drivers, dummy and reference drivers
.subckt row_decoder A2 A3 A4 A5 CLK PD PDB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 CG0 CG1 CG2 CG3 CG4 CG5 CG6 CG7 CG8 CG9 CG10 CG11 CG12 CG13 CG14 CG15 DWL DCG RWL RCG VDD VSS
xpre0 A2 A3 CLK pa0 pa1 pa2 pa3 VDD VSS row_predecoder
xpre1 A4 A5 CLK pb0 pb1 pb2 pb3 VDD VSS row_predecoder

* dummy predecoder, tied to code 0 so that dp0 follows CLK through the same gates
xpred VSS VSS CLK dp0 dp1 dp2 dp3 VDD VSS row_predecoder

* rows, row = A[5:2]
xrow0 pa0 pb0 PD WL0 CG0 VDD VSS row_driver
xrow1 pa1 pb0 PD WL1 CG1 VDD VSS row_driver
xrow2 pa2 pb0 PD WL2 CG2 VDD VSS row_driver
xrow3 pa3 pb0 PD WL3 CG3 VDD VSS row_driver
xrow4 pa0 pb1 PD WL4 CG4 VDD VSS row_driver
xrow5 pa1 pb1 PD WL5 CG5 VDD VSS row_driver
xrow6 pa2 pb1 PD WL6 CG6 VDD VSS row_driver
xrow7 pa3 pb1 PD WL7 CG7 VDD VSS row_driver
xrow8 pa0 pb2 PD WL8 CG8 VDD VSS row_driver
xrow9 pa1 pb2 PD WL9 CG9 VDD VSS row_driver
xrow10 pa2 pb2 PD WL10 CG10 VDD VSS row_driver
xrow11 pa3 pb2 PD WL11 CG11 VDD VSS row_driver
xrow12 pa0 pb3 PD WL12 CG12 VDD VSS row_driver
xrow13 pa1 pb3 PD WL13 CG13 VDD VSS row_driver
xrow14 pa2 pb3 PD WL14 CG14 VDD VSS row_driver
xrow15 pa3 pb3 PD WL15 CG15 VDD VSS row_driver

xdummy dp0 VDD PD DWL DCG VDD VSS row_driver
xref PDB PDB PD RWL RCG VDD VSS row_driver

* estimated wire loads
cw_pa0 pa0 VSS 10f
cw_pa1 pa1 VSS 10f
cw_pa2 pa2 VSS 10f
cw_pa3 pa3 VSS 10f
cw_pb0 pb0 VSS 10f
cw_pb1 pb1 VSS 10f
cw_pb2 pb2 VSS 10f
cw_pb3 pb3 VSS 10f
cw_dp0 dp0 VSS 10f
.ends
