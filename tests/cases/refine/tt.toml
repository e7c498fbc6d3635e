# targets of the test filter, refined over one corner
limits = "tests/cases/refine/tt.limits.toml"

q = 2
capacitor = { value = 20, unit = "pF" }
vcm = { value = 0.70, unit = "V" }
vdd_min = { value = 1.425, unit = "V" }
vdd_max = { value = 1.575, unit = "V" }
load_capacitance = { value = 0.2, unit = "pF" }
load_resistance = { value = 10, unit = "GOhm" }
idd = { value = 0.5, unit = "uA" }
idd_setting = "2k"
ota_gain = { value = 60, unit = "dB" }
offset_3sigma = { value = 10, unit = "mV" }
offset_samples = 40
thd_input = { value = 15, unit = "mV" }
thd = { value = 1, unit = "%" }

[[setting]]
name = "300"
f0 = { value = 300, unit = "Hz" }
iref = { value = 1.08, unit = "nA" }
stretch = true

[[setting]]
name = "1k"
f0 = { value = 1, unit = "kHz" }
iref = { value = 3.61, unit = "nA" }

[[setting]]
name = "2k"
f0 = { value = 2, unit = "kHz" }
iref = { value = 7.22, unit = "nA" }

[[setting]]
name = "8k"
f0 = { value = 8, unit = "kHz" }
iref = { value = 28.9, unit = "nA" }

[[setting]]
name = "20k"
f0 = { value = 20, unit = "kHz" }
iref = { value = 72.2, unit = "nA" }
stretch = true

[refine]
first = ["tt"]
grid = { w = 0.05, l = 0.5 }
batch = 4

# the box is drawn around the former hand sizes, not the adopted unit that the run lands on
[refine.box]
input = { w = [9, 10], l = [2, 2] }
load = { w = [4, 4], l = [16, 18] }
nmirror = { w = [3, 3], l = [11, 12] }
pcascode = { w = [4, 4], l = [1, 1] }
ncascode = { w = [4, 4], l = [1, 1] }
