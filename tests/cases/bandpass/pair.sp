ideal gm-C band-passes at 1 kHz (Q 2) and 8 kHz (Q 5)

.param twopi=6.283185307179586

.subckt gmc in out f0=1k q=2 gain=1 c=1n
ga 0 out in 0 {gain*twopi*f0*c/q}
gd out 0 out 0 {twopi*f0*c/q}
gf out 0 lp 0 {twopi*f0*c}
gi 0 lp out 0 {twopi*f0*c}
c1 out 0 {c}
c2 lp 0 {c}
.ends

vin vin 0 dc 0 ac 1
x1k vin bp_1k gmc f0=1k q=2 gain=2
x8k vin bp_8k gmc f0=8k q=5 gain=0.5
