* offset.spice with 100 times the damping at f0 code 36, where both -3 dB points leave the sweep
.subckt bpf VDD VSS VIN VCM BP LP IREF F0 F1 F2 F3 F4 F5 Q0 Q1 Q2 Q3
rref IREF VSS 100meg
bcode CODE VSS v = (v(F0, VSS) > {vdd / 2}) + 2 * (v(F1, VSS) > {vdd / 2}) + 4 * (v(F2, VSS) > {vdd / 2}) +
+ 8 * (v(F3, VSS) > {vdd / 2}) + 16 * (v(F4, VSS) > {vdd / 2}) + 32 * (v(F5, VSS) > {vdd / 2})
bqcode QCODE VSS v = (v(Q0, VSS) > {vdd / 2}) + 2 * (v(Q1, VSS) > {vdd / 2}) + 4 * (v(Q2, VSS) > {vdd / 2}) +
+ 8 * (v(Q3, VSS) > {vdd / 2})

* loop gm in uS, 2 pi x 20 pF x 1 kHz per code above 8 at 0.1 V on IREF
bgm GM VSS v = 1.2566370614359172 * (v(CODE, VSS) - 8) * v(IREF, VSS)
bin VSS BP i = 0.5e-6 * v(GM, VSS) * v(VIN, VCM)
bwide WIDE VSS v = (abs(v(CODE, VSS) - 36) < 0.5) ? 100 : 1
bdamp BP VSS i = 1e-6 * v(GM, VSS) * 0.4 * (16 + v(QCODE, VSS)) / 16 * v(WIDE, VSS) * v(BP, VCM)
bback BP VSS i = 1e-6 * v(GM, VSS) * v(LP, VCM)
bint VSS LP i = 1e-6 * v(GM, VSS) * v(BP, VCM)
c1 BP VSS 20p
c2 LP VSS 20p
.ends
