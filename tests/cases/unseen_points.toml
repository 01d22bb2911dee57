# C_ramp points that lie between the table's axis points, with one in the last interval of
# each axis; no table deck simulates them, and pincap verify compares the table there with
# a direct run

[[c_ramp]]
cell = "sg13g2_nor3_2"
pin = "C"
edge = "rise"
state = "A=0 B=0"
slew_ns = 0.15
load_pf = 0.015

[[c_ramp]]
cell = "sg13g2_nor3_2"
pin = "C"
edge = "fall"
state = "A=0 B=0"
slew_ns = 0.03
load_pf = 0.4

[[c_ramp]]
cell = "sg13g2_nor3_2"
pin = "A"
edge = "rise"
state = "B=1 C=0"
slew_ns = 1.8
load_pf = 0.005

[[c_ramp]]
cell = "sg13g2_nor3_2"
pin = "B"
edge = "fall"
state = "A=0 C=0"
slew_ns = 0.3
load_pf = 0.05

[[c_ramp]]
cell = "sg13g2_nand2_1"
pin = "A"
edge = "rise"
state = "B=1"
slew_ns = 0.07
load_pf = 0.2

[[c_ramp]]
cell = "sg13g2_nand2_1"
pin = "B"
edge = "fall"
state = "A=1"
slew_ns = 2.0
load_pf = 0.003

[[c_ramp]]
cell = "sg13g2_inv_1"
pin = "A"
edge = "rise"
state = "no side inputs"
slew_ns = 0.6
load_pf = 0.03

[[c_ramp]]
cell = "sg13g2_inv_1"
pin = "A"
edge = "fall"
state = "no side inputs"
slew_ns = 2.2
load_pf = 0.25
