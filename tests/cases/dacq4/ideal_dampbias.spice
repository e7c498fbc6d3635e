* ideal damping bias, a 1 Mohm turnaround from VDD that takes the Q DAC output
.subckt dampbias VDD VSS IDAC VBN
rturn VDD IDAC 1meg
.ends
