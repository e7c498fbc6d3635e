* fails the 1 kHz step row, lowest step 0.3 sixteenths at code 1 (1 kHz) and 0.6 sixteenths at code 15 (8 kHz)
.subckt dacq4 VSS VBN IDAC Q0 Q1 Q2 Q3
bcode CODE VSS v = (v(Q0, VSS) > {vdd / 2}) + 2 * (v(Q1, VSS) > {vdd / 2}) + 4 * (v(Q2, VSS) > {vdd / 2}) + 8 * (v(Q3, VSS) > {vdd / 2})
* only the 8 kHz unit tail lifts VBN above 1 V
beight EIGHT VSS v = v(VBN, VSS) > 1
bdrop DROP VSS v = (1 - v(EIGHT, VSS)) * 0.7 * (v(CODE, VSS) > 0.5) + v(EIGHT, VSS) * 0.4 * (v(CODE, VSS) > 14.5)
bdac IDAC VSS i = v(VBN, VSS) / 100meg / 16 * (16 + v(CODE, VSS) - v(DROP, VSS))
.ends
