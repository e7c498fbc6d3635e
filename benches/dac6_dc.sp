dac6 codes 16 to 63 and all-off leakage at the 300 Hz, 1 kHz and 8 kHz references

.param vdd=1.5
.param iref_300=1.08n
.param iref_1k=3.61n
.param iref_8k=28.9n

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/dac6.spice
.include ../build/netlist/bias.spice

* the leakage row is a fraction of a 34 pA step, and the default gmin of 1e-12
* would add about a picoamp for every junction on the output. With every bit off
* the bias cells carry no current, and on the extracted cells their operating point
* at the cold corners then converged only by the transient fallback, to thousands
* of LSB; rshunt gives every node 1e14 Ohm to ground, at most 15 fA a node at 1.5 V
.option gmin=1e-15 rshunt=1e14

vdd VDD 0 {vdd}
vss VSS 0 0

* code bits, shared by the three settings
vf0 F0 VSS 0
vf1 F1 VSS 0
vf2 F2 VSS 0
vf3 F3 VSS 0
vf4 F4 VSS 0
vf5 F5 VSS 0

* every DAC sinks its output from the bias turnaround, through a 0 V sense
iref_300 VDD IREF_300 {iref_300}
xdac_300 VSS IREF_300 OUT_300 F0 F1 F2 F3 F4 F5 dac6
vsense_300 IDAC_300 OUT_300 0
xbias_300 VDD VSS IDAC_300 VBN_300 VCN_300 VCP_300 bias

iref_1k VDD IREF_1K {iref_1k}
xdac_1k VSS IREF_1K OUT_1K F0 F1 F2 F3 F4 F5 dac6
vsense_1k IDAC_1K OUT_1K 0
xbias_1k VDD VSS IDAC_1K VBN_1K VCN_1K VCP_1K bias

iref_8k VDD IREF_8K {iref_8k}
xdac_8k VSS IREF_8K OUT_8K F0 F1 F2 F3 F4 F5 dac6
vsense_8k IDAC_8K OUT_8K 0
xbias_8k VDD VSS IDAC_8K VBN_8K VCN_8K VCP_8K bias

.control
* vectors made before the first op live in the constants plot and are updated
* in place by later lets. Anything made after an op belongs to that op's plot
* and is out of reach once the next op has run.
let code = 0
let high = 0
let value = 0
let lsb_1k_of_code = vector(48) * 0
let lsb_8k_of_code = vector(48) * 0

let high = @vdd[dc]

* codes 16 to 63
let code = 16
while code < 64
  alter vf0 dc = high * (code % 2)
  alter vf1 dc = high * (floor(code / 2) % 2)
  alter vf2 dc = high * (floor(code / 4) % 2)
  alter vf3 dc = high * (floor(code / 8) % 2)
  alter vf4 dc = high * (floor(code / 16) % 2)
  alter vf5 dc = high * (floor(code / 32) % 2)
  op
  let lsb_1k_of_code[code - 16] = i(vsense_1k) / (@iref_1k[dc] / 32)
  let lsb_8k_of_code[code - 16] = i(vsense_8k) / (@iref_8k[dc] / 32)
  if code = 40
    let v_iref_1k = v(iref_1k)
    let v_iref_8k = v(iref_8k)
    let v_idac40_1k = v(idac_1k)
    let v_idac40_8k = v(idac_8k)
    print v_iref_1k v_idac40_1k v_iref_8k v_idac40_8k
  end
  let code = code + 1
end

* all bits off
alter vf0 dc = 0
alter vf1 dc = 0
alter vf2 dc = 0
alter vf3 dc = 0
alter vf4 dc = 0
alter vf5 dc = 0
op
let leak_300_lsb = i(vsense_300) / (@iref_300[dc] / 32)
let leak_1k_lsb = i(vsense_1k) / (@iref_1k[dc] / 32)
let leak_8k_lsb = i(vsense_8k) / (@iref_8k[dc] / 32)
print leak_300_lsb leak_1k_lsb leak_8k_lsb

* output current of every code, in LSB
let code = 16
while code < 64
  let value = lsb_1k_of_code[code - 16]
  let idac_1k_lsb_$&code = value
  print idac_1k_lsb_$&code
  let value = lsb_8k_of_code[code - 16]
  let idac_8k_lsb_$&code = value
  print idac_8k_lsb_$&code
  let code = code + 1
end

* steps of codes 17 to 63 and the code-40 gain
let step_1k = lsb_1k_of_code[1,47] - lsb_1k_of_code[0,46]
let step_8k = lsb_8k_of_code[1,47] - lsb_8k_of_code[0,46]
let step_min_1k_lsb = vecmin(step_1k)
let step_min_8k_lsb = vecmin(step_8k)
let ratio40_1k = lsb_1k_of_code[24] / 40
let ratio40_8k = lsb_8k_of_code[24] / 40
print step_min_1k_lsb step_min_8k_lsb ratio40_1k ratio40_8k
.endc
.end
