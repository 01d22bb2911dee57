# the rings of the CI gate: every ring within the period limit of its closed ngspice ring
# the first eight tie their side inputs where the shipped library has a when arc, so that both
# libraries time the same state; the last four tie the other pair of sg13g2_a22oi_1 low, where
# the shipped library has none and gives no path

[[ring]]
cell = "sg13g2_inv_1"
pin = "A"
stages = 11
layer = "Metal2"
width = 0.2
length = 50

[[ring]]
cell = "sg13g2_nor3_2"
pin = "A"
stages = 7
ties = { B = 0, C = 0 }
layer = "Metal3"
width = 0.2
length = 30

[[ring]]
cell = "sg13g2_nor3_2"
pin = "B"
stages = 7
ties = { A = 0, C = 0 }
layer = "Metal3"
width = 0.2
length = 30

[[ring]]
cell = "sg13g2_nor3_2"
pin = "C"
stages = 7
ties = { A = 0, B = 0 }
layer = "Metal3"
width = 0.2
length = 30

[[ring]]
cell = "sg13g2_a22oi_1"
pin = "A1"
stages = 7
ties = { A2 = 1, B1 = 1, B2 = 0 }
layer = "Metal2"
width = 0.2
length = 20

[[ring]]
cell = "sg13g2_a22oi_1"
pin = "A2"
stages = 7
ties = { A1 = 1, B1 = 1, B2 = 0 }
layer = "Metal2"
width = 0.2
length = 20

[[ring]]
cell = "sg13g2_a22oi_1"
pin = "B1"
stages = 7
ties = { A1 = 1, A2 = 0, B2 = 1 }
layer = "Metal2"
width = 0.2
length = 20

[[ring]]
cell = "sg13g2_a22oi_1"
pin = "B2"
stages = 7
ties = { A1 = 1, A2 = 0, B1 = 1 }
layer = "Metal2"
width = 0.2
length = 20

[[ring]]
cell = "sg13g2_a22oi_1"
pin = "A2"
stages = 11
ties = { A1 = 1, B1 = 0, B2 = 0 }
layer = "Metal2"
width = 0.2
length = 50

[[ring]]
cell = "sg13g2_a22oi_1"
pin = "B1"
stages = 11
ties = { A1 = 0, A2 = 0, B2 = 1 }
layer = "Metal2"
width = 0.2
length = 50

[[ring]]
cell = "sg13g2_a22oi_1"
pin = "A1"
stages = 11
ties = { A2 = 1, B1 = 0, B2 = 0 }
layer = "Metal2"
width = 0.2
length = 50

[[ring]]
cell = "sg13g2_a22oi_1"
pin = "B2"
stages = 11
ties = { A1 = 0, A2 = 0, B1 = 1 }
layer = "Metal2"
width = 0.2
length = 50
