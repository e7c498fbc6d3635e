# a hand table for the array tests, equal to the adopted [dac6] and [dacq4] sizes
# when written, so that a later size change does not move their figures

[dac6]
unit = { w = 2, l = 16 }
switch = { w = 0.42, l = 8 }

[dacq4]
fixed = { w = 8, l = 8 }
sixteenth = { w = 2, l = 16 }
switch = { w = 0.42, l = 8 }
