* bpf with the third unit of C2 left out
.subckt bpf VDD VSS VIN VCM BP LP IREF F0 F1 F2 F3 F4 F5 Q0 Q1 Q2 Q3
xa VDD VSS VIN VCM BP VBN VCN VCP ota
xd VDD VSS VCM BP BP VBND VCN VCP ota
xb1 VDD VSS BP VCM LP VBN VCN VCP ota
xb2 VDD VSS BP VCM LP VBN VCN VCP ota
xc1 VDD VSS VCM LP BP VBN VCN VCP ota
xc2 VDD VSS VCM LP BP VBN VCN VCP ota
xbias VDD VSS IDAC VBN VCN VCP bias
xdamp VDD VSS IDAMP VBND dampbias
xdac VSS IREF IDAC F0 F1 F2 F3 F4 F5 dac6
xdacq VSS VBN IDAMP Q0 Q1 Q2 Q3 dacq4
XC1_1 BP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XC1_2 BP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XC1_3 BP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XC1_4 BP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XC2_1 LP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XC2_2 LP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XC2_4 LP VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
.ends
