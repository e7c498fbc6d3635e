bpf_thd_mc stand-in: a clean sine at each setting, with the lines that the bench reads
vin_1k in_1k 0 dc 0 sin(0.001 0.015 1000)
r_1k in_1k 0 1k
vin_8k in_8k 0 dc 0 sin(0.001 0.015 8000)
r_8k in_8k 0 1k
.control
let sine_1k_hz = 1000
let f0_code_1k = 40
let q_code_1k = 2
let no_f0_code_1k = 0
let no_q_code_1k = 0
let sine_8k_hz = 8000
let f0_code_8k = 42
let q_code_8k = 3
let no_f0_code_8k = 0
let no_q_code_8k = 0
print sine_1k_hz f0_code_1k q_code_1k no_f0_code_1k no_q_code_1k
print sine_8k_hz f0_code_8k q_code_8k no_f0_code_8k no_q_code_8k
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 15.625u 9m 5m 15.625u
linearize v(in_1k)
let record_1k = v(in_1k)
wrdata thd_1k_loaded.dat record_1k
destroy all
tran 1.953125u 1.125m 0.625m 1.953125u
linearize v(in_8k)
let record_8k = v(in_8k)
wrdata thd_8k_loaded.dat record_8k
destroy all
.endc
.end
