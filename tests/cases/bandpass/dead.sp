1 kHz gm-C band-pass (Q 2) and a copy with no input transconductance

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
xdead vin bp_dead gmc f0=1k q=2 gain=0
