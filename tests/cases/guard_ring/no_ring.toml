# no ring, only a body tap beside the left finger, tied to VSS

[expect]
exit = 1
says = "no p-tap guard ring around ota_input_pair"

[cell.ota_input_pair]
diff = [[0.0, 0.0, 4.0, 2.0], [5.0, 0.0, 9.0, 2.0]]
poly = [[1.5, -0.2, 2.5, 2.2], [6.5, -0.2, 7.5, 2.2]]

[cell.ota]
instances = [{ cell = "ota_input_pair", x = 0.0, y = 0.0 }]
tap = [[-1.5, 0.0, -1.0, 2.0]]
psdm = [[-1.625, -0.125, -0.875, 2.125]]
licon = [[-1.335, 0.915, -1.165, 1.085]]
li = [[-1.5, -2.0, -1.0, 2.0]]
mcon = [[-1.335, -1.835, -1.165, -1.665]]
met1 = [[-6.0, -2.0, 11.0, -1.5], [-6.0, 6.0, 11.0, 6.5]]
labels = [
    { layer = "met1.pin", text = "VSS", x = -5.5, y = -1.75 },
    { layer = "met1.pin", text = "VDD", x = -5.5, y = 6.25 },
]
