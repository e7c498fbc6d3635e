* fails to run, because ngspice rejects an output current of sqrt(-1)
.subckt dacq4 VSS VBN IDAC Q0 Q1 Q2 Q3
bcode CODE VSS v = (v(Q0, VSS) > {vdd / 2}) + 2 * (v(Q1, VSS) > {vdd / 2}) + 4 * (v(Q2, VSS) > {vdd / 2}) + 8 * (v(Q3, VSS) > {vdd / 2})
bdac IDAC VSS i = v(VBN, VSS) / 100meg / 16 * (16 + v(CODE, VSS)) * sqrt(-1)
.ends
