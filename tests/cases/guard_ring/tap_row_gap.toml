# the same with the top side of the ring left out, so only the tap row still reaches across

[expect]
exit = 1
says = "is open: no closed loop encloses all of its diffusion"

[cell.ota_input_pair]
diff = [[0.0, 0.0, 4.0, 2.0], [5.0, 0.0, 9.0, 2.0]]
poly = [[1.5, -0.2, 2.5, 2.2], [6.5, -0.2, 7.5, 2.2]]

[cell.ota]
instances = [{ cell = "ota_input_pair", x = 0.0, y = 0.0 }]
tap = [
    [-2.0, -2.0, 11.0, -1.5],
    [-2.0, -1.5, -1.5, 3.5],
    [10.5, -1.5, 11.0, 3.5],
    [4.3, -1.5, 4.7, 3.5],
]
psdm = [
    [-2.125, -2.125, 11.125, -1.375],
    [-2.125, -1.375, -1.375, 3.375],
    [10.375, -1.375, 11.125, 3.375],
    [4.175, -1.375, 4.825, 3.375],
]
licon = [[4.415, -1.835, 4.585, -1.665]]
li = [[-2.0, -2.0, 11.0, -1.5]]
mcon = [[4.415, -1.835, 4.585, -1.665]]
met1 = [[-6.0, -2.0, 11.0, -1.5], [-6.0, 6.0, 11.0, 6.5]]
labels = [
    { layer = "met1.pin", text = "VSS", x = -5.5, y = -1.75 },
    { layer = "met1.label", text = "VSS", x = -5.5, y = -1.75 },
    { layer = "met1.pin", text = "VDD", x = -5.5, y = 6.25 },
]
