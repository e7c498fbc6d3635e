* fails both step rows, steps of 0.3 and 0.6 sixteenths (1 kHz) and 0.4 and 0.7 sixteenths (8 kHz) at codes 4 and 12
.subckt dacq4 VSS VBN IDAC Q0 Q1 Q2 Q3
bcode CODE VSS v = (v(Q0, VSS) > {vdd / 2}) + 2 * (v(Q1, VSS) > {vdd / 2}) + 4 * (v(Q2, VSS) > {vdd / 2}) + 8 * (v(Q3, VSS) > {vdd / 2})
* only the 8 kHz unit tail lifts VBN above 1 V
beight EIGHT VSS v = v(VBN, VSS) > 1
bdrop DROP VSS v = (1 - v(EIGHT, VSS)) * (0.7 * (v(CODE, VSS) > 3.5) + 0.4 * (v(CODE, VSS) > 11.5)) +
+ v(EIGHT, VSS) * (0.6 * (v(CODE, VSS) > 3.5) + 0.3 * (v(CODE, VSS) > 11.5))
bdac IDAC VSS i = v(VBN, VSS) / 100meg / 16 * (16 + v(CODE, VSS) - v(DROP, VSS))
.ends
