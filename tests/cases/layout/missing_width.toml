# the PMOS load has a length but no width

[expect]
says = "ota.load.w: width is missing"

[run]
cells = ["ota", "bias"]

[ota]
input = { w = 10, l = 2, fingers = 4 }
tail = { w = 8, l = 8 }
load = { l = 18 }
pmirror = { w = 2, l = 18 }
nmirror = { w = 3, l = 12 }
pcascode = { w = 4, l = 1 }
ncascode = { w = 4, l = 1 }

[bias]
turnaround = { w = 2, l = 18 }
pmirror = { w = 2, l = 18 }
vbn = { w = 8, l = 8 }
vcn_cascode = { w = 4, l = 1 }
vcn_mirror = { w = 3, l = 12 }
vcp = { w = 0.5, l = 10 }
vcp_sink = { w = 8, l = 8 }
