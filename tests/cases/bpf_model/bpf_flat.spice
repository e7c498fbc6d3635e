* bpf written by hand in the form of Magic's flat extraction, with all of xb1 but only the tails and some input fingers of the other units, four C units, and no bias or DAC
.subckt bpf VDD VSS VIN VCM BP LP IREF F0 F1 F2 F3 F4 F5 Q0 Q1 Q2 Q3
X0 xb1_db VCM xb1_tail VSS sky130_fd_pr__nfet_01v8 ad=4.0165 pd=28.28 as=4.0165 ps=28.28 w=13.85 l=1
X1 VDD xb1_da xb1_pc VDD sky130_fd_pr__pfet_01v8 ad=0.8555 pd=6.48 as=0.8555 ps=6.48 w=2.95 l=5.5
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=4.0165 pd=28.28 as=21.895 ps=155.06 w=13.85 l=1
X3 xc1_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=8
X4 VDD xb1_da xb1_da VDD sky130_fd_pr__pfet_01v8 ad=0.8555 pd=6.48 as=0.8555 ps=6.48 w=2.95 l=5.5
X5 xb1_pc VCP LP VDD sky130_fd_pr__pfet_01v8 ad=0.986 pd=7.38 as=0.986 ps=7.38 w=3.4 l=1
X6 xb1_db VCM xb1_tail VSS sky130_fd_pr__nfet_01v8 ad=4.0165 pd=28.28 as=4.0165 ps=28.28 w=13.85 l=1
X7 VDD xb1_db xb1_pb VDD sky130_fd_pr__pfet_01v8 ad=0.8555 pd=6.48 as=0.8555 ps=6.48 w=2.95 l=5.5
X8 xb1_tail BP xb1_da VSS sky130_fd_pr__nfet_01v8 ad=4.0165 pd=28.28 as=4.0165 ps=28.28 w=13.85 l=1
X9 VSS VBN xb1_tail VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=8
X10 xb1_nc VCN LP VSS sky130_fd_pr__nfet_01v8 ad=1.479 pd=10.78 as=1.479 ps=10.78 w=5.1 l=4
X11 xb1_tail VCM xb1_db VSS sky130_fd_pr__nfet_01v8 ad=4.0165 pd=28.28 as=4.0165 ps=28.28 w=13.85 l=1
X12 xb1_da BP xb1_tail VSS sky130_fd_pr__nfet_01v8 ad=4.0165 pd=28.28 as=4.0165 ps=28.28 w=13.85 l=1
X13 xb1_tail BP xb1_da VSS sky130_fd_pr__nfet_01v8 ad=4.0165 pd=28.28 as=4.0165 ps=28.28 w=13.85 l=1
X14 VDD xb1_db xb1_db VDD sky130_fd_pr__pfet_01v8 ad=0.8555 pd=6.48 as=0.8555 ps=6.48 w=2.95 l=5.5
X15 xb1_da BP xb1_tail VSS sky130_fd_pr__nfet_01v8 ad=4.0165 pd=28.28 as=4.0165 ps=28.28 w=13.85 l=1
X16 VSS xb1_nm xb1_nc VSS sky130_fd_pr__nfet_01v8 ad=0.87725 pd=6.63 as=0.87725 ps=6.63 w=3.025 l=6
X17 VSS xb1_nm xb1_nm VSS sky130_fd_pr__nfet_01v8 ad=0.87725 pd=6.63 as=0.87725 ps=6.63 w=3.025 l=6
X18 xb1_tail VCM xb1_db VSS sky130_fd_pr__nfet_01v8 ad=4.0165 pd=28.28 as=4.0165 ps=28.28 w=13.85 l=1
X19 xb2_da BP xb2_tail VSS sky130_fd_pr__nfet_01v8 ad=4.0165 pd=28.28 as=4.0165 ps=28.28 w=13.85 l=1
X20 xb2_tail BP xb2_da VSS sky130_fd_pr__nfet_01v8 ad=4.0165 pd=28.28 as=4.0165 ps=28.28 w=13.85 l=1
X21 xb2_da BP xb2_tail VSS sky130_fd_pr__nfet_01v8 ad=4.0165 pd=28.28 as=4.0165 ps=28.28 w=13.85 l=1
X22 xb2_tail BP xb2_da VSS sky130_fd_pr__nfet_01v8 ad=4.0165 pd=28.28 as=4.0165 ps=28.28 w=13.85 l=1
X23 VSS VBN xb2_tail VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=8
X24 xd_db BP xd_tail VSS sky130_fd_pr__nfet_01v8 ad=4.0165 pd=28.28 as=4.0165 ps=28.28 w=13.85 l=1
X25 xd_tail BP xd_db VSS sky130_fd_pr__nfet_01v8 ad=4.0165 pd=28.28 as=4.0165 ps=28.28 w=13.85 l=1
X26 xd_db BP xd_tail VSS sky130_fd_pr__nfet_01v8 ad=4.0165 pd=28.28 as=4.0165 ps=28.28 w=13.85 l=1
X27 xd_tail BP xd_db VSS sky130_fd_pr__nfet_01v8 ad=4.0165 pd=28.28 as=4.0165 ps=28.28 w=13.85 l=1
X28 VSS VBND xd_tail VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=8
X29 VSS VBN xc2_tail VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=8
X30 xa_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=8
X31 xa_da VIN xa_tail VSS sky130_fd_pr__nfet_01v8 ad=4.0165 pd=28.28 as=4.0165 ps=28.28 w=13.85 l=1
X32 xc1_da VCM xc1_tail VSS sky130_fd_pr__nfet_01v8 ad=4.0165 pd=28.28 as=4.0165 ps=28.28 w=13.85 l=1
X33 xc2_tail VCM xc2_da VSS sky130_fd_pr__nfet_01v8 ad=4.0165 pd=28.28 as=4.0165 ps=28.28 w=13.85 l=1
X42 xc3_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=8
X43 VSS VBN xc4_tail VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=8
X44 xc3_da VCM xc3_tail VSS sky130_fd_pr__nfet_01v8 ad=4.0165 pd=28.28 as=4.0165 ps=28.28 w=13.85 l=1
X45 xc4_tail VCM xc4_da VSS sky130_fd_pr__nfet_01v8 ad=4.0165 pd=28.28 as=4.0165 ps=28.28 w=13.85 l=1
X46 xb1_nm VCP xb1_pb VDD sky130_fd_pr__pfet_01v8 ad=0.986 pd=7.38 as=0.986 ps=7.38 w=3.4 l=1
X34 BP VSS sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X35 BP VSS sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X36 BP VSS sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X37 BP VSS sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X38 LP VSS sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X39 LP VSS sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X40 LP VSS sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X41 LP VSS sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X47 LP VSS sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X48 LP VSS sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X49 LP VSS sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X50 LP VSS sky130_fd_pr__cap_mim_m3_1 l=50 w=50
Cw0 VCM BP 1.37436e-15
Cw1 BP xb1_da 3.99429e-15
Cw2 BP xb1_tail 4.28711e-15
Cw3 VSS xb1_tail 5.96117e-15
Cw4 xb1_da xb1_tail 4.39302e-15
Cw5 VBN xc2_tail 7.4574e-16
.ends bpf
