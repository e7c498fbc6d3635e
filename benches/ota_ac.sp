ota open-loop gain at the 1 kHz and 8 kHz unit tails

.param vdd=1.5
.param vcm=0.70
.param iunit_1k=4.51n
.param iunit_8k=36.1n

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/ota.spice
.include ../build/netlist/bias.spice

vdd VDD 0 {vdd}
vss VSS 0 0
vcm CM VSS {vcm}

* the 1e18 H inductor closes the loop at dc only, which holds OUT at vcm in the
* op and leaves the loop open in the sweep. The gain is taken against the
* differential input, so what little loop is left at 0.1 Hz does not count.

* 1 kHz unit tail
idac_1k IDAC_1K VSS {iunit_1k}
xbias_1k VDD VSS IDAC_1K VBN_1K VCN_1K VCP_1K bias
xdut_1k VDD VSS INP_1K INN_1K OUT_1K VBN_1K VCN_1K VCP_1K ota
vin_1k INP_1K CM dc 0 ac 1
lloop_1k OUT_1K INN_1K 1e18
cloop_1k INN_1K CM 1

* 8 kHz unit tail
idac_8k IDAC_8K VSS {iunit_8k}
xbias_8k VDD VSS IDAC_8K VBN_8K VCN_8K VCP_8K bias
xdut_8k VDD VSS INP_8K INN_8K OUT_8K VBN_8K VCN_8K VCP_8K ota
vin_8k INP_8K CM dc 0 ac 1
lloop_8k OUT_8K INN_8K 1e18
cloop_8k INN_8K CM 1

.control
op
let vds_pair_1k = v(xdut_1k.da) - v(xdut_1k.tail)
let vds_tail_1k = v(xdut_1k.tail)
let vsd_pmirror_1k = v(vdd) - v(xdut_1k.pc)
let vds_nmirror_1k = v(xdut_1k.nc)
let vsd_pcascode_1k = v(xdut_1k.pc) - v(out_1k)
let vds_ncascode_1k = v(out_1k) - v(xdut_1k.nc)
let vds_pair_8k = v(xdut_8k.da) - v(xdut_8k.tail)
let vds_tail_8k = v(xdut_8k.tail)
let vsd_pmirror_8k = v(vdd) - v(xdut_8k.pc)
let vds_nmirror_8k = v(xdut_8k.nc)
let vsd_pcascode_8k = v(xdut_8k.pc) - v(out_8k)
let vds_ncascode_8k = v(out_8k) - v(xdut_8k.nc)
print vds_pair_1k vds_tail_1k vsd_pmirror_1k vds_nmirror_1k vsd_pcascode_1k vds_ncascode_1k
print vds_pair_8k vds_tail_8k vsd_pmirror_8k vds_nmirror_8k vsd_pcascode_8k vds_ncascode_8k

ac dec 10 1m 1meg
let open_1k = db(v(out_1k) / (v(inp_1k) - v(inn_1k)))
let open_8k = db(v(out_8k) / (v(inp_8k) - v(inn_8k)))
meas ac gain_1k_db find open_1k at=0.1
meas ac gain_8k_db find open_8k at=0.1
.endc
.end
