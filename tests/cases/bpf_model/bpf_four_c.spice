* bpf with four C units and C2 of twice the units of C1, the cells below it left out
.subckt bpf VDD VSS VIN VCM BP LP IREF F0 F1 F2 F3 F4 F5 Q0 Q1 Q2 Q3
xa VDD VSS VIN VCM BP VBN VCN VCP ota
xd VDD VSS VCM BP BP VBND VCN VCP ota
xb1 VDD VSS BP VCM LP VBN VCN VCP ota
xb2 VDD VSS BP VCM LP VBN VCN VCP ota
xc1 VDD VSS VCM LP BP VBN VCN VCP ota
xc2 VDD VSS VCM LP BP VBN VCN VCP ota
xc3 VDD VSS VCM LP BP VBN VCN VCP ota
xc4 VDD VSS VCM LP BP VBN VCN VCP ota
xbias VDD VSS IDAC VBN VCN VCP bias
xdamp VDD VSS IDAMP VBND dampbias
xdac VSS IREF IDAC F0 F1 F2 F3 F4 F5 dac6
xdacq VSS VBN IDAMP Q0 Q1 Q2 Q3 dacq4
XC1_1 BP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC1_2 BP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC1_3 BP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC1_4 BP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC1_5 BP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC1_6 BP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC1_7 BP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC1_8 BP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC1_9 BP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC1_10 BP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC1_11 BP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2_1 LP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2_2 LP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2_3 LP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2_4 LP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2_5 LP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2_6 LP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2_7 LP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2_8 LP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2_9 LP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2_10 LP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2_11 LP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2_12 LP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2_13 LP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2_14 LP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2_15 LP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2_16 LP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2_17 LP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2_18 LP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2_19 LP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2_20 LP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2_21 LP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XC2_22 LP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
