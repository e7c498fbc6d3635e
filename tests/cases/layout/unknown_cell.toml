# a cell that the generator does not know, next to a known one

[expect]
says = "unknown cell opamp"

[run]
cells = ["ota", "opamp"]

[ota]
input = { w = 10, l = 2, fingers = 4 }
tail = { w = 8, l = 8 }
load = { w = 2, l = 18 }
pmirror = { w = 2, l = 18 }
nmirror = { w = 3, l = 12 }
pcascode = { w = 4, l = 1 }
ncascode = { w = 4, l = 1 }
