two gm-C band-passes summed, taller peak first: 1 kHz at gain 4, 10 kHz at gain 2, Q 5 each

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
xa vin bp_a gmc f0=1k q=5 gain=4
xb vin bp_b gmc f0=10k q=5 gain=2
esum sum mid bp_a 0 1
emid mid 0 bp_b 0 1
