* ideal bias, VBN at 0.1 V per nanoampere of unit tail
.subckt bias VDD VSS IDAC VBN VCN VCP
rturn VDD IDAC 1meg
bvbn VBN VSS v = v(VDD, IDAC) * 100
.ends
