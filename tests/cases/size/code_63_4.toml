# targets of the test filter, sized over three corners
limits = "tests/cases/size/three.limits.toml"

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
iref = { value = 2.65102, unit = "nA" }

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
