bpf_thd_mc stand-in: a subcircuit that no file holds
vin in 0 dc 0 sin(0.001 0.015 1000)
x1 in 0 absent_filter
.control
tran 15.625u 9m 5m 15.625u
.endc
.end
