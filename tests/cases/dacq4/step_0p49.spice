* fails both step rows with one step of 0.49 sixteenths, from code 7 to 8
.subckt dacq4 VSS VBN IDAC Q0 Q1 Q2 Q3
bcode CODE VSS v = (v(Q0, VSS) > {vdd / 2}) + 2 * (v(Q1, VSS) > {vdd / 2}) + 4 * (v(Q2, VSS) > {vdd / 2}) + 8 * (v(Q3, VSS) > {vdd / 2})
bdac IDAC VSS i = v(VBN, VSS) / 100meg / 16 * (16 + v(CODE, VSS) - 0.51 * (v(CODE, VSS) > 7.5))
.ends
