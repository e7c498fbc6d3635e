# the size table these cases were written for, cells/sizes.toml of commit 158d91a with C2 of twice the units of C1
# widths and lengths in um, one entry a device group
# the schematic and layout generators both read this table

[ota]
input = { w = 10, l = 2, fingers = 4 }
tail = { w = 8, l = 8 }
load = { w = 4, l = 18 }
pmirror = { w = 4, l = 18 }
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

[dampbias]
turnaround = { w = 2, l = 18 }
pmirror = { w = 2, l = 18 }
vbn = { w = 8, l = 8 }

[dac6]
unit = { w = 2, l = 16 }
switch = { w = 0.42, l = 8 }

# a sixteenth is two of these in series, W/L 1/16 of the unit tail
[dacq4]
fixed = { w = 8, l = 8 }
sixteenth = { w = 2, l = 16 }
switch = { w = 0.42, l = 8 }

[bpf]
capacitor = { w = 50, l = 50, count = { C1 = 4, C2 = 8 } }
