# the VCP diode length is written as text

[expect]
says = "bias.vcp.l: length '10u' is not a number"

[run]
cells = ["bias"]

[bias]
turnaround = { w = 2, l = 18 }
pmirror = { w = 2, l = 18 }
vbn = { w = 8, l = 8 }
vcn_cascode = { w = 4, l = 1 }
vcn_mirror = { w = 3, l = 12 }
vcp = { w = 0.5, l = "10u" }
vcp_sink = { w = 8, l = 8 }
