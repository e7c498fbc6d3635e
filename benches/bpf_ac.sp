bpf band-pass reading at the 1 kHz and 8 kHz settings, loaded and unloaded

.param vdd=1.5
.param vcm=0.70

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/bpf.spice

vdd VDD 0 {vdd}
vss VSS 0 0
vcm VCM VSS {vcm}
vin VIN VCM dc 0 ac 1

* 1k setting, f0 code 41, Q code 6
vf0_1k F0_1K VSS {vdd}
vf1_1k F1_1K VSS {0}
vf2_1k F2_1K VSS {0}
vf3_1k F3_1K VSS {vdd}
vf4_1k F4_1K VSS {0}
vf5_1k F5_1K VSS {vdd}
vq0_1k Q0_1K VSS {0}
vq1_1k Q1_1K VSS {vdd}
vq2_1k Q2_1K VSS {vdd}
vq3_1k Q3_1K VSS {0}
iref_1k VDD IREF_1K 3.61n
x1k VDD VSS VIN VCM BP_1K LP_1K IREF_1K F0_1K F1_1K F2_1K F3_1K F4_1K F5_1K Q0_1K Q1_1K Q2_1K Q3_1K bpf
cbp_1k BP_1K VSS 0.2p
rbp_1k BP_1K VSS 10G
clp_1k LP_1K VSS 0.2p
rlp_1k LP_1K VSS 10G
iref_1k_open VDD IREF_1K_OPEN 3.61n
x1k_open VDD VSS VIN VCM BP_1K_OPEN LP_1K_OPEN IREF_1K_OPEN F0_1K F1_1K F2_1K F3_1K F4_1K F5_1K Q0_1K Q1_1K Q2_1K Q3_1K bpf

* 8k setting, f0 code 41, Q code 8
vf0_8k F0_8K VSS {vdd}
vf1_8k F1_8K VSS {0}
vf2_8k F2_8K VSS {0}
vf3_8k F3_8K VSS {vdd}
vf4_8k F4_8K VSS {0}
vf5_8k F5_8K VSS {vdd}
vq0_8k Q0_8K VSS {0}
vq1_8k Q1_8K VSS {0}
vq2_8k Q2_8K VSS {0}
vq3_8k Q3_8K VSS {vdd}
iref_8k VDD IREF_8K 28.9n
x8k VDD VSS VIN VCM BP_8K LP_8K IREF_8K F0_8K F1_8K F2_8K F3_8K F4_8K F5_8K Q0_8K Q1_8K Q2_8K Q3_8K bpf
cbp_8k BP_8K VSS 0.2p
rbp_8k BP_8K VSS 10G
clp_8k LP_8K VSS 0.2p
rlp_8k LP_8K VSS 10G
iref_8k_open VDD IREF_8K_OPEN 28.9n
x8k_open VDD VSS VIN VCM BP_8K_OPEN LP_8K_OPEN IREF_8K_OPEN F0_8K F1_8K F2_8K F3_8K F4_8K F5_8K Q0_8K Q1_8K Q2_8K Q3_8K bpf

.control
op
let f0_code_1k = 41
let q_code_1k = 6
print f0_code_1k q_code_1k
let vds_pair_d_1k = v(x1k.xd.da) - v(x1k.xd.tail)
let vsd_pmirror_d_1k = v(vdd) - v(x1k.xd.pc)
let vds_nmirror_d_1k = v(x1k.xd.nc)
let vds_pair_unit_1k = v(x1k.xb1.da) - v(x1k.xb1.tail)
let vsd_pmirror_unit_1k = v(vdd) - v(x1k.xb1.pc)
let vds_nmirror_unit_1k = v(x1k.xb1.nc)
print vds_pair_d_1k vsd_pmirror_d_1k vds_nmirror_d_1k vds_pair_unit_1k vsd_pmirror_unit_1k vds_nmirror_unit_1k
let f0_code_8k = 41
let q_code_8k = 8
print f0_code_8k q_code_8k
let vds_pair_d_8k = v(x8k.xd.da) - v(x8k.xd.tail)
let vsd_pmirror_d_8k = v(vdd) - v(x8k.xd.pc)
let vds_nmirror_d_8k = v(x8k.xd.nc)
let vds_pair_unit_8k = v(x8k.xb1.da) - v(x8k.xb1.tail)
let vsd_pmirror_unit_8k = v(vdd) - v(x8k.xb1.pc)
let vds_nmirror_unit_8k = v(x8k.xb1.nc)
print vds_pair_d_8k vsd_pmirror_d_8k vds_nmirror_d_8k vds_pair_unit_8k vsd_pmirror_unit_8k vds_nmirror_unit_8k

ac dec 100 10 1meg

echo 1k setting loaded
unlet bp_1k_h bp_1k_mag bp_1k_dead bp_1k_db bp_1k_phase bp_1k_freq bp_1k_lf bp_1k_n bp_1k_index bp_1k_max bp_1k_peak fpeak_1k_hz bp_1k_level bp_1k_below bp_1k_low bp_1k_high bp_1k_edges bp_1k_flow bp_1k_fhigh bp_1k_a bp_1k_b no_code_1k f0_1k_hz q_1k bp_1k_k bp_1k_t gain_1k_db phase_1k_deg
let bp_1k_h = (v(bp_1k))/(v(vin))
let bp_1k_mag = abs(bp_1k_h)
let bp_1k_dead = bp_1k_mag lt 1e-30
let bp_1k_db = 20*log10(bp_1k_mag*(1-bp_1k_dead) + 1e-30*bp_1k_dead)
let bp_1k_phase = cph(bp_1k_h)*90/cph(j(1))
let bp_1k_freq = real(frequency)
let bp_1k_lf = log10(bp_1k_freq)
let bp_1k_n = length(bp_1k_mag)
let bp_1k_index = vector(bp_1k_n)
let bp_1k_max = vecmax(bp_1k_mag)
let bp_1k_peak = vecmin(bp_1k_index + bp_1k_n*(bp_1k_mag ne bp_1k_max))
let fpeak_1k_hz = bp_1k_freq[bp_1k_peak]
let bp_1k_level = bp_1k_db[bp_1k_peak] - 10*log10(2)
let bp_1k_below = bp_1k_db lt bp_1k_level
let bp_1k_low = vecmax(bp_1k_below*(bp_1k_index lt bp_1k_peak)*(bp_1k_index + 1)) - 1
let bp_1k_high = vecmin(bp_1k_index + bp_1k_n*(1 - bp_1k_below*(bp_1k_index gt bp_1k_peak)))
let bp_1k_edges = (bp_1k_low ge 0) + (bp_1k_high lt bp_1k_n)
let bp_1k_flow = 0
let bp_1k_fhigh = 0
if bp_1k_low ge 0
let bp_1k_a = bp_1k_low
let bp_1k_b = bp_1k_low + 1
let bp_1k_flow = 10^(bp_1k_lf[bp_1k_a] + (bp_1k_level - bp_1k_db[bp_1k_a])*(bp_1k_lf[bp_1k_b] - bp_1k_lf[bp_1k_a])/(bp_1k_db[bp_1k_b] - bp_1k_db[bp_1k_a]))
end
if bp_1k_high lt bp_1k_n
let bp_1k_a = bp_1k_high - 1
let bp_1k_b = bp_1k_high
let bp_1k_fhigh = 10^(bp_1k_lf[bp_1k_a] + (bp_1k_level - bp_1k_db[bp_1k_a])*(bp_1k_lf[bp_1k_b] - bp_1k_lf[bp_1k_a])/(bp_1k_db[bp_1k_b] - bp_1k_db[bp_1k_a]))
end
if bp_1k_edges eq 2
let no_code_1k = 0
let f0_1k_hz = sqrt(bp_1k_flow*bp_1k_fhigh)
end
if bp_1k_edges lt 2
let no_code_1k = 1
let f0_1k_hz = fpeak_1k_hz
end
if bp_1k_edges eq 1
if bp_1k_low lt 0
let bp_1k_flow = f0_1k_hz^2/bp_1k_fhigh
end
if bp_1k_high ge bp_1k_n
let bp_1k_fhigh = f0_1k_hz^2/bp_1k_flow
end
end
if bp_1k_edges gt 0
let q_1k = f0_1k_hz/(bp_1k_fhigh - bp_1k_flow)
end
let bp_1k_k = vecmax((bp_1k_freq le f0_1k_hz)*(bp_1k_index + 1)) - 1
let bp_1k_k = bp_1k_k - (bp_1k_k ge bp_1k_n - 1) + (bp_1k_k lt 0)
let bp_1k_t = (log10(f0_1k_hz) - bp_1k_lf[bp_1k_k])/(bp_1k_lf[bp_1k_k + 1] - bp_1k_lf[bp_1k_k])
let gain_1k_db = bp_1k_db[bp_1k_k] + bp_1k_t*(bp_1k_db[bp_1k_k + 1] - bp_1k_db[bp_1k_k])
let phase_1k_deg = bp_1k_phase[bp_1k_k] + bp_1k_t*(bp_1k_phase[bp_1k_k + 1] - bp_1k_phase[bp_1k_k])
print f0_1k_hz
if bp_1k_edges gt 0
print q_1k
end
print gain_1k_db
print phase_1k_deg
print fpeak_1k_hz
print no_code_1k

echo 1k setting unloaded
unlet bp_1k_h bp_1k_mag bp_1k_dead bp_1k_db bp_1k_phase bp_1k_freq bp_1k_lf bp_1k_n bp_1k_index bp_1k_max bp_1k_peak fpeak_1k_hz bp_1k_level bp_1k_below bp_1k_low bp_1k_high bp_1k_edges bp_1k_flow bp_1k_fhigh bp_1k_a bp_1k_b no_code_1k f0_1k_hz q_1k bp_1k_k bp_1k_t gain_1k_db phase_1k_deg
let bp_1k_h = (v(bp_1k_open))/(v(vin))
let bp_1k_mag = abs(bp_1k_h)
let bp_1k_dead = bp_1k_mag lt 1e-30
let bp_1k_db = 20*log10(bp_1k_mag*(1-bp_1k_dead) + 1e-30*bp_1k_dead)
let bp_1k_phase = cph(bp_1k_h)*90/cph(j(1))
let bp_1k_freq = real(frequency)
let bp_1k_lf = log10(bp_1k_freq)
let bp_1k_n = length(bp_1k_mag)
let bp_1k_index = vector(bp_1k_n)
let bp_1k_max = vecmax(bp_1k_mag)
let bp_1k_peak = vecmin(bp_1k_index + bp_1k_n*(bp_1k_mag ne bp_1k_max))
let fpeak_1k_hz = bp_1k_freq[bp_1k_peak]
let bp_1k_level = bp_1k_db[bp_1k_peak] - 10*log10(2)
let bp_1k_below = bp_1k_db lt bp_1k_level
let bp_1k_low = vecmax(bp_1k_below*(bp_1k_index lt bp_1k_peak)*(bp_1k_index + 1)) - 1
let bp_1k_high = vecmin(bp_1k_index + bp_1k_n*(1 - bp_1k_below*(bp_1k_index gt bp_1k_peak)))
let bp_1k_edges = (bp_1k_low ge 0) + (bp_1k_high lt bp_1k_n)
let bp_1k_flow = 0
let bp_1k_fhigh = 0
if bp_1k_low ge 0
let bp_1k_a = bp_1k_low
let bp_1k_b = bp_1k_low + 1
let bp_1k_flow = 10^(bp_1k_lf[bp_1k_a] + (bp_1k_level - bp_1k_db[bp_1k_a])*(bp_1k_lf[bp_1k_b] - bp_1k_lf[bp_1k_a])/(bp_1k_db[bp_1k_b] - bp_1k_db[bp_1k_a]))
end
if bp_1k_high lt bp_1k_n
let bp_1k_a = bp_1k_high - 1
let bp_1k_b = bp_1k_high
let bp_1k_fhigh = 10^(bp_1k_lf[bp_1k_a] + (bp_1k_level - bp_1k_db[bp_1k_a])*(bp_1k_lf[bp_1k_b] - bp_1k_lf[bp_1k_a])/(bp_1k_db[bp_1k_b] - bp_1k_db[bp_1k_a]))
end
if bp_1k_edges eq 2
let no_code_1k = 0
let f0_1k_hz = sqrt(bp_1k_flow*bp_1k_fhigh)
end
if bp_1k_edges lt 2
let no_code_1k = 1
let f0_1k_hz = fpeak_1k_hz
end
if bp_1k_edges eq 1
if bp_1k_low lt 0
let bp_1k_flow = f0_1k_hz^2/bp_1k_fhigh
end
if bp_1k_high ge bp_1k_n
let bp_1k_fhigh = f0_1k_hz^2/bp_1k_flow
end
end
if bp_1k_edges gt 0
let q_1k = f0_1k_hz/(bp_1k_fhigh - bp_1k_flow)
end
let bp_1k_k = vecmax((bp_1k_freq le f0_1k_hz)*(bp_1k_index + 1)) - 1
let bp_1k_k = bp_1k_k - (bp_1k_k ge bp_1k_n - 1) + (bp_1k_k lt 0)
let bp_1k_t = (log10(f0_1k_hz) - bp_1k_lf[bp_1k_k])/(bp_1k_lf[bp_1k_k + 1] - bp_1k_lf[bp_1k_k])
let gain_1k_db = bp_1k_db[bp_1k_k] + bp_1k_t*(bp_1k_db[bp_1k_k + 1] - bp_1k_db[bp_1k_k])
let phase_1k_deg = bp_1k_phase[bp_1k_k] + bp_1k_t*(bp_1k_phase[bp_1k_k + 1] - bp_1k_phase[bp_1k_k])
print f0_1k_hz
if bp_1k_edges gt 0
print q_1k
end
print gain_1k_db
print phase_1k_deg
print fpeak_1k_hz
print no_code_1k

echo 8k setting loaded
unlet bp_8k_h bp_8k_mag bp_8k_dead bp_8k_db bp_8k_phase bp_8k_freq bp_8k_lf bp_8k_n bp_8k_index bp_8k_max bp_8k_peak fpeak_8k_hz bp_8k_level bp_8k_below bp_8k_low bp_8k_high bp_8k_edges bp_8k_flow bp_8k_fhigh bp_8k_a bp_8k_b no_code_8k f0_8k_hz q_8k bp_8k_k bp_8k_t gain_8k_db phase_8k_deg
let bp_8k_h = (v(bp_8k))/(v(vin))
let bp_8k_mag = abs(bp_8k_h)
let bp_8k_dead = bp_8k_mag lt 1e-30
let bp_8k_db = 20*log10(bp_8k_mag*(1-bp_8k_dead) + 1e-30*bp_8k_dead)
let bp_8k_phase = cph(bp_8k_h)*90/cph(j(1))
let bp_8k_freq = real(frequency)
let bp_8k_lf = log10(bp_8k_freq)
let bp_8k_n = length(bp_8k_mag)
let bp_8k_index = vector(bp_8k_n)
let bp_8k_max = vecmax(bp_8k_mag)
let bp_8k_peak = vecmin(bp_8k_index + bp_8k_n*(bp_8k_mag ne bp_8k_max))
let fpeak_8k_hz = bp_8k_freq[bp_8k_peak]
let bp_8k_level = bp_8k_db[bp_8k_peak] - 10*log10(2)
let bp_8k_below = bp_8k_db lt bp_8k_level
let bp_8k_low = vecmax(bp_8k_below*(bp_8k_index lt bp_8k_peak)*(bp_8k_index + 1)) - 1
let bp_8k_high = vecmin(bp_8k_index + bp_8k_n*(1 - bp_8k_below*(bp_8k_index gt bp_8k_peak)))
let bp_8k_edges = (bp_8k_low ge 0) + (bp_8k_high lt bp_8k_n)
let bp_8k_flow = 0
let bp_8k_fhigh = 0
if bp_8k_low ge 0
let bp_8k_a = bp_8k_low
let bp_8k_b = bp_8k_low + 1
let bp_8k_flow = 10^(bp_8k_lf[bp_8k_a] + (bp_8k_level - bp_8k_db[bp_8k_a])*(bp_8k_lf[bp_8k_b] - bp_8k_lf[bp_8k_a])/(bp_8k_db[bp_8k_b] - bp_8k_db[bp_8k_a]))
end
if bp_8k_high lt bp_8k_n
let bp_8k_a = bp_8k_high - 1
let bp_8k_b = bp_8k_high
let bp_8k_fhigh = 10^(bp_8k_lf[bp_8k_a] + (bp_8k_level - bp_8k_db[bp_8k_a])*(bp_8k_lf[bp_8k_b] - bp_8k_lf[bp_8k_a])/(bp_8k_db[bp_8k_b] - bp_8k_db[bp_8k_a]))
end
if bp_8k_edges eq 2
let no_code_8k = 0
let f0_8k_hz = sqrt(bp_8k_flow*bp_8k_fhigh)
end
if bp_8k_edges lt 2
let no_code_8k = 1
let f0_8k_hz = fpeak_8k_hz
end
if bp_8k_edges eq 1
if bp_8k_low lt 0
let bp_8k_flow = f0_8k_hz^2/bp_8k_fhigh
end
if bp_8k_high ge bp_8k_n
let bp_8k_fhigh = f0_8k_hz^2/bp_8k_flow
end
end
if bp_8k_edges gt 0
let q_8k = f0_8k_hz/(bp_8k_fhigh - bp_8k_flow)
end
let bp_8k_k = vecmax((bp_8k_freq le f0_8k_hz)*(bp_8k_index + 1)) - 1
let bp_8k_k = bp_8k_k - (bp_8k_k ge bp_8k_n - 1) + (bp_8k_k lt 0)
let bp_8k_t = (log10(f0_8k_hz) - bp_8k_lf[bp_8k_k])/(bp_8k_lf[bp_8k_k + 1] - bp_8k_lf[bp_8k_k])
let gain_8k_db = bp_8k_db[bp_8k_k] + bp_8k_t*(bp_8k_db[bp_8k_k + 1] - bp_8k_db[bp_8k_k])
let phase_8k_deg = bp_8k_phase[bp_8k_k] + bp_8k_t*(bp_8k_phase[bp_8k_k + 1] - bp_8k_phase[bp_8k_k])
print f0_8k_hz
if bp_8k_edges gt 0
print q_8k
end
print gain_8k_db
print phase_8k_deg
print fpeak_8k_hz
print no_code_8k

echo 8k setting unloaded
unlet bp_8k_h bp_8k_mag bp_8k_dead bp_8k_db bp_8k_phase bp_8k_freq bp_8k_lf bp_8k_n bp_8k_index bp_8k_max bp_8k_peak fpeak_8k_hz bp_8k_level bp_8k_below bp_8k_low bp_8k_high bp_8k_edges bp_8k_flow bp_8k_fhigh bp_8k_a bp_8k_b no_code_8k f0_8k_hz q_8k bp_8k_k bp_8k_t gain_8k_db phase_8k_deg
let bp_8k_h = (v(bp_8k_open))/(v(vin))
let bp_8k_mag = abs(bp_8k_h)
let bp_8k_dead = bp_8k_mag lt 1e-30
let bp_8k_db = 20*log10(bp_8k_mag*(1-bp_8k_dead) + 1e-30*bp_8k_dead)
let bp_8k_phase = cph(bp_8k_h)*90/cph(j(1))
let bp_8k_freq = real(frequency)
let bp_8k_lf = log10(bp_8k_freq)
let bp_8k_n = length(bp_8k_mag)
let bp_8k_index = vector(bp_8k_n)
let bp_8k_max = vecmax(bp_8k_mag)
let bp_8k_peak = vecmin(bp_8k_index + bp_8k_n*(bp_8k_mag ne bp_8k_max))
let fpeak_8k_hz = bp_8k_freq[bp_8k_peak]
let bp_8k_level = bp_8k_db[bp_8k_peak] - 10*log10(2)
let bp_8k_below = bp_8k_db lt bp_8k_level
let bp_8k_low = vecmax(bp_8k_below*(bp_8k_index lt bp_8k_peak)*(bp_8k_index + 1)) - 1
let bp_8k_high = vecmin(bp_8k_index + bp_8k_n*(1 - bp_8k_below*(bp_8k_index gt bp_8k_peak)))
let bp_8k_edges = (bp_8k_low ge 0) + (bp_8k_high lt bp_8k_n)
let bp_8k_flow = 0
let bp_8k_fhigh = 0
if bp_8k_low ge 0
let bp_8k_a = bp_8k_low
let bp_8k_b = bp_8k_low + 1
let bp_8k_flow = 10^(bp_8k_lf[bp_8k_a] + (bp_8k_level - bp_8k_db[bp_8k_a])*(bp_8k_lf[bp_8k_b] - bp_8k_lf[bp_8k_a])/(bp_8k_db[bp_8k_b] - bp_8k_db[bp_8k_a]))
end
if bp_8k_high lt bp_8k_n
let bp_8k_a = bp_8k_high - 1
let bp_8k_b = bp_8k_high
let bp_8k_fhigh = 10^(bp_8k_lf[bp_8k_a] + (bp_8k_level - bp_8k_db[bp_8k_a])*(bp_8k_lf[bp_8k_b] - bp_8k_lf[bp_8k_a])/(bp_8k_db[bp_8k_b] - bp_8k_db[bp_8k_a]))
end
if bp_8k_edges eq 2
let no_code_8k = 0
let f0_8k_hz = sqrt(bp_8k_flow*bp_8k_fhigh)
end
if bp_8k_edges lt 2
let no_code_8k = 1
let f0_8k_hz = fpeak_8k_hz
end
if bp_8k_edges eq 1
if bp_8k_low lt 0
let bp_8k_flow = f0_8k_hz^2/bp_8k_fhigh
end
if bp_8k_high ge bp_8k_n
let bp_8k_fhigh = f0_8k_hz^2/bp_8k_flow
end
end
if bp_8k_edges gt 0
let q_8k = f0_8k_hz/(bp_8k_fhigh - bp_8k_flow)
end
let bp_8k_k = vecmax((bp_8k_freq le f0_8k_hz)*(bp_8k_index + 1)) - 1
let bp_8k_k = bp_8k_k - (bp_8k_k ge bp_8k_n - 1) + (bp_8k_k lt 0)
let bp_8k_t = (log10(f0_8k_hz) - bp_8k_lf[bp_8k_k])/(bp_8k_lf[bp_8k_k + 1] - bp_8k_lf[bp_8k_k])
let gain_8k_db = bp_8k_db[bp_8k_k] + bp_8k_t*(bp_8k_db[bp_8k_k + 1] - bp_8k_db[bp_8k_k])
let phase_8k_deg = bp_8k_phase[bp_8k_k] + bp_8k_t*(bp_8k_phase[bp_8k_k + 1] - bp_8k_phase[bp_8k_k])
print f0_8k_hz
if bp_8k_edges gt 0
print q_8k
end
print gain_8k_db
print phase_8k_deg
print fpeak_8k_hz
print no_code_8k
.endc
.end
