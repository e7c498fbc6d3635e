# two closed rings, the inner one on VSS and the outer one left floating

[expect]
exit = 0
says = "guard ring check passed"

[cell.ota_input_pair]
diff = [[0.0, 0.0, 4.0, 2.0], [5.0, 0.0, 9.0, 2.0]]
poly = [[1.5, -0.2, 2.5, 2.2], [6.5, -0.2, 7.5, 2.2]]

[cell.ota]
instances = [{ cell = "ota_input_pair", x = 0.0, y = 0.0 }]
tap = [
    [-2.0, -2.0, 11.0, -1.5],
    [-2.0, 3.5, 11.0, 4.0],
    [-2.0, -1.5, -1.5, 3.5],
    [10.5, -1.5, 11.0, 3.5],
    [-4.0, -4.0, 13.0, -3.5],
    [-4.0, 5.5, 13.0, 6.0],
    [-4.0, -3.5, -3.5, 5.5],
    [12.5, -3.5, 13.0, 5.5],
]
psdm = [
    [-2.125, -2.125, 11.125, -1.375],
    [-2.125, 3.375, 11.125, 4.125],
    [-2.125, -1.375, -1.375, 3.375],
    [10.375, -1.375, 11.125, 3.375],
    [-4.125, -4.125, 13.125, -3.375],
    [-4.125, 5.375, 13.125, 6.125],
    [-4.125, -3.375, -3.375, 5.375],
    [12.375, -3.375, 13.125, 5.375],
]
licon = [[4.415, -1.835, 4.585, -1.665]]
li = [[-2.0, -2.0, 11.0, -1.5]]
mcon = [[4.415, -1.835, 4.585, -1.665]]
met1 = [[-2.0, -2.0, 11.0, -1.5], [-3.0, -2.0, -2.0, 7.0], [-6.0, 7.0, -2.0, 7.5], [-6.0, 8.0, 13.0, 8.5]]
labels = [
    { layer = "met1.pin", text = "VSS", x = -5.5, y = 7.25 },
    { layer = "met1.pin", text = "VDD", x = -5.5, y = 8.25 },
]
