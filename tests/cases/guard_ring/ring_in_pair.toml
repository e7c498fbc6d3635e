# ring drawn inside the pair cell, which is placed turned by 90 degrees
# the top cell ties the ring's met1 to its VSS rail

[expect]
exit = 0
says = "guard ring check passed"

[cell.ota_input_pair]
diff = [[0.0, 0.0, 4.0, 2.0], [5.0, 0.0, 9.0, 2.0]]
poly = [[1.5, -0.2, 2.5, 2.2], [6.5, -0.2, 7.5, 2.2]]
tap = [
    [-2.0, -2.0, 11.0, -1.5],
    [-2.0, 3.5, 11.0, 4.0],
    [-2.0, -1.5, -1.5, 3.5],
    [10.5, -1.5, 11.0, 3.5],
]
psdm = [
    [-2.125, -2.125, 11.125, -1.375],
    [-2.125, 3.375, 11.125, 4.125],
    [-2.125, -1.375, -1.375, 3.375],
    [10.375, -1.375, 11.125, 3.375],
]
licon = [[4.415, -1.835, 4.585, -1.665]]
li = [[-2.0, -2.0, 11.0, -1.5]]
mcon = [[4.415, -1.835, 4.585, -1.665]]
met1 = [[-2.0, -2.0, 11.0, -1.5]]

[cell.ota]
instances = [{ cell = "ota_input_pair", x = 20.0, y = 10.0, rotation = 90 }]
met1 = [[21.5, 4.0, 22.0, 8.5]]
labels = [
    { layer = "met1.pin", text = "VSS", x = 21.75, y = 4.5 },
    { layer = "met1.label", text = "VSS", x = 21.75, y = 4.5 },
]
