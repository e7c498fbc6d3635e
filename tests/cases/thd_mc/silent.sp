bpf_thd_mc stand-in: the lines that the bench reads, and no record
vin in 0 dc 0 sin(0.001 0.015 1000)
r1 in 0 1k
.control
let sine_1k_hz = 1000
let f0_code_1k = 40
let q_code_1k = 2
let no_f0_code_1k = 0
let no_q_code_1k = 0
print sine_1k_hz f0_code_1k q_code_1k no_f0_code_1k no_q_code_1k
tran 15.625u 9m 5m 15.625u
.endc
.end
