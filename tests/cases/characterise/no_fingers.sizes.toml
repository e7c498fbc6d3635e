[ota]
input = { w = 10, l = 2 }
tail = { w = 8, l = 8 }
load = { w = 4, l = 18 }
pmirror = { w = 4, l = 18 }
nmirror = { w = 3, l = 12 }
pcascode = { w = 4, l = 1 }
ncascode = { w = 4, l = 1 }
