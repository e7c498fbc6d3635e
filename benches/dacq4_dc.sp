dacq4 damping current over Q codes 0 to 15 at the 1 kHz and 8 kHz unit tails

.param vdd=1.5
.param iunit_1k=4.51n
.param iunit_8k=36.1n

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/dacq4.spice
.include ../build/netlist/dampbias.spice
.include ../build/netlist/bias.spice

.option gmin=1e-15

vdd VDD 0 {vdd}
vss VSS 0 0

* Q bits, shared by both settings
vq0 Q0 VSS 0
vq1 Q1 VSS 0
vq2 Q2 VSS 0
vq3 Q3 VSS 0

* the units' bias makes VBN, and the Q DAC sinks from the damping bias through a 0 V sense
idac_1k IDAC_1K VSS {iunit_1k}
xbias_1k VDD VSS IDAC_1K VBN_1K VCN_1K VCP_1K bias
xdacq_1k VSS VBN_1K OUT_1K Q0 Q1 Q2 Q3 dacq4
vsense_1k IDAMP_1K OUT_1K 0
xdamp_1k VDD VSS IDAMP_1K VBND_1K dampbias

idac_8k IDAC_8K VSS {iunit_8k}
xbias_8k VDD VSS IDAC_8K VBN_8K VCN_8K VCP_8K bias
xdacq_8k VSS VBN_8K OUT_8K Q0 Q1 Q2 Q3 dacq4
vsense_8k IDAMP_8K OUT_8K 0
xdamp_8k VDD VSS IDAMP_8K VBND_8K dampbias

.control
* vectors made before the first op live in the constants plot, and each op plot
* is dropped once read, so a failed op leaves an error rather than the last code's current
let code = 0
let high = 0
let unit_1k_of_code = vector(16) * 0
let unit_8k_of_code = vector(16) * 0

while code < 16
  alter vq0 dc = high * (code % 2)
  alter vq1 dc = high * (floor(code / 2) % 2)
  alter vq2 dc = high * (floor(code / 4) % 2)
  alter vq3 dc = high * (floor(code / 8) % 2)
  op
  let high = v(vdd)
  let unit_1k_of_code[code] = i(vsense_1k) / @idac_1k[dc]
  let unit_8k_of_code[code] = i(vsense_8k) / @idac_8k[dc]
  destroy all
  let code = code + 1
end

* fixed branch, sixteenth and smallest step, in unit tails and in sixteenths
let damp_fixed_1k = unit_1k_of_code[0]
let damp_fixed_8k = unit_8k_of_code[0]
let sixteenth_1k = (unit_1k_of_code[15] - unit_1k_of_code[0]) * 16 / 15
let sixteenth_8k = (unit_8k_of_code[15] - unit_8k_of_code[0]) * 16 / 15
let damp_step_min_1k = vecmin(unit_1k_of_code[1,15] - unit_1k_of_code[0,14]) * 16
let damp_step_min_8k = vecmin(unit_8k_of_code[1,15] - unit_8k_of_code[0,14]) * 16
print damp_fixed_1k damp_fixed_8k sixteenth_1k sixteenth_8k damp_step_min_1k damp_step_min_8k
.endc
.end
