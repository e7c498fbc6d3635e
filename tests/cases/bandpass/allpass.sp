1 kHz gm-C band-pass (Q 2) behind a first-order all-pass of -10 degrees at 1 kHz

.param twopi=6.283185307179586
.param rap=1k
.param cap={tan(twopi/72)/(twopi*1k*rap)}

.subckt gmc in out f0=1k q=2 gain=1 c=1n
ga 0 out in 0 {gain*twopi*f0*c/q}
gd out 0 out 0 {twopi*f0*c/q}
gf out 0 lp 0 {twopi*f0*c}
gi 0 lp out 0 {twopi*f0*c}
c1 out 0 {c}
c2 lp 0 {c}
.ends

vin vin 0 dc 0 ac 1

* ap = 2 lp - vin = vin (1 - sRC)/(1 + sRC)
rap vin lp {rap}
cap lp 0 {cap}
eneg neg 0 vin 0 -1
eap ap neg lp 0 2

xplain vin bp_plain gmc f0=1k q=2 gain=2
xshift ap bp_shift gmc f0=1k q=2 gain=2
