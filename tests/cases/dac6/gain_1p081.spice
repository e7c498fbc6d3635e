* every code 1.081 times its ideal current
.subckt dac6 VSS IREF IDAC F0 F1 F2 F3 F4 F5
bref IREF VSS i = (v(IREF, VSS) - 0.3) / 1meg
bcode CODE VSS v = (v(F0, VSS) > {vdd / 2}) + 2 * (v(F1, VSS) > {vdd / 2}) + 4 * (v(F2, VSS) > {vdd / 2}) +
+ 8 * (v(F3, VSS) > {vdd / 2}) + 16 * (v(F4, VSS) > {vdd / 2}) + 32 * (v(F5, VSS) > {vdd / 2})
bdac IDAC VSS i = (v(IREF, VSS) - 0.3) / 1meg / 32 * (1.081 * v(CODE, VSS))
.ends
