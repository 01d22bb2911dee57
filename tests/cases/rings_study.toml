# rings of the ring study beside those of the CI gate: other stage counts, layers and lengths

[[ring]]
cell = "sg13g2_inv_1"
pin = "A"
stages = 5
layer = "Metal1"
width = 0.16
length = 10

[[ring]]
cell = "sg13g2_inv_1"
pin = "A"
stages = 31
layer = "Metal4"
width = 0.2
length = 200

[[ring]]
cell = "sg13g2_nor3_2"
pin = "C"
stages = 15
ties = { A = 0, B = 0 }
layer = "Metal2"
width = 0.2
length = 100

[[ring]]
cell = "sg13g2_a22oi_1"
pin = "B1"
stages = 9
ties = { A1 = 0, A2 = 1, B2 = 1 }
layer = "Metal5"
width = 0.2
length = 60
