* ideal dac with a fixed leakage of 0.251 LSB of the 300 Hz reference
.subckt dac6 VSS IREF IDAC F0 F1 F2 F3 F4 F5
bref IREF VSS i = (v(IREF, VSS) - 0.3) / 1meg
bcode CODE VSS v = (v(F0, VSS) > {vdd / 2}) + 2 * (v(F1, VSS) > {vdd / 2}) + 4 * (v(F2, VSS) > {vdd / 2}) +
+ 8 * (v(F3, VSS) > {vdd / 2}) + 16 * (v(F4, VSS) > {vdd / 2}) + 32 * (v(F5, VSS) > {vdd / 2})
bdac IDAC VSS i = (v(IREF, VSS) - 0.3) / 1meg / 32 * v(CODE, VSS)
ileak IDAC VSS {0.251 * 1.08n / 32}
.ends
