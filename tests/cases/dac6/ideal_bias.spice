* ideal bias, a 1 Mohm turnaround from VDD that takes the DAC output
.subckt bias VDD VSS IDAC VBN VCN VCP
rturn VDD IDAC 1meg
.ends
