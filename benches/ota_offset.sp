ota input offset in unity-gain feedback at the 1 kHz and 8 kHz unit tails

.param vdd=1.5
.param vcm=0.70
.param iunit=4.51n

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/ota.spice
.include ../build/netlist/bias.spice

vdd VDD 0 {vdd}
vss VSS 0 0
vcm CM VSS {vcm}

idac IDAC VSS {iunit}
xbias VDD VSS IDAC VBN VCN VCP bias
xdut VDD VSS CM OUT OUT VBN VCN VCP ota

* one sample at both tails, so the same devices are measured twice
.control
op
let offset_1k_mv = 1000 * (v(out) - v(cm))
print offset_1k_mv

alterparam iunit=36.1n
reset
op
let offset_8k_mv = 1000 * (v(out) - v(cm))
print offset_8k_mv
.endc
.end
