* steps of 0.3 and 0.6 LSB (1 kHz), 0.4 and 0.7 LSB (8 kHz), at codes 24 and 50
.subckt dac6 VSS IREF IDAC F0 F1 F2 F3 F4 F5
bref IREF VSS i = (v(IREF, VSS) - 0.3) / 1meg
bcode CODE VSS v = (v(F0, VSS) > {vdd / 2}) + 2 * (v(F1, VSS) > {vdd / 2}) + 4 * (v(F2, VSS) > {vdd / 2}) +
+ 8 * (v(F3, VSS) > {vdd / 2}) + 16 * (v(F4, VSS) > {vdd / 2}) + 32 * (v(F5, VSS) > {vdd / 2})
* only the 8 kHz reference lifts IREF above 0.31 V
beight EIGHT VSS v = v(IREF, VSS) > 0.31
bdrop DROP VSS v = (1 - v(EIGHT, VSS)) * (0.7 * (v(CODE, VSS) > 23.5) + 0.4 * (v(CODE, VSS) > 49.5)) +
+ v(EIGHT, VSS) * (0.6 * (v(CODE, VSS) > 23.5) + 0.3 * (v(CODE, VSS) > 49.5))
bdac IDAC VSS i = (v(IREF, VSS) - 0.3) / 1meg / 32 * (v(CODE, VSS) - v(DROP, VSS))
.ends
