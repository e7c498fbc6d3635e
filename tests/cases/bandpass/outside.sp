wide RLC band-pass (200 kHz, Q 0.1) and 900 kHz gm-C band-pass (Q 2), for sweeps from 50 kHz

.param twopi=6.283185307179586
.param lw=1m
.param cw={1/((twopi*200k)**2*lw)}
.param rw={0.1*sqrt(lw/cw)}

.subckt gmc in out f0=1k q=2 gain=1 c=1n
ga 0 out in 0 {gain*twopi*f0*c/q}
gd out 0 out 0 {twopi*f0*c/q}
gf out 0 lp 0 {twopi*f0*c}
gi 0 lp out 0 {twopi*f0*c}
c1 out 0 {c}
c2 lp 0 {c}
.ends

vin vin 0 dc 0 ac 1

rw vin bp_wide {rw}
lw bp_wide 0 {lw}
cw bp_wide 0 {cw}

x900k vin bp_900k gmc f0=900k q=2 gain=1
