# C_ramp points that lie between the table's axis points, with one in the last interval of
# each axis; no table deck simulates them, and pincap verify compares the model there with
# a direct run. Every slew and load of this file lies off each point that refinement of the
# starting axes can reach (nearer than a tenth of a finest interval counts as on it), from the
# whole load axis and, for a pin with a side state that leaves the output still, from the two
# ends of it. pincap verify and tests/unseen_points.rs refuse one that does not.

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
load_pf = 0.0051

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
load_pf = 0.0033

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

# the first interval of both axes, where C_ramp climbs as the output starts to switch within
# the ramp; a random draw of eight points found the unrefined 7 by 7 table 6.8 percent low here
[[c_ramp]]
cell = "sg13g2_inv_1"
pin = "A"
edge = "rise"
state = "no side inputs"
slew_ns = 0.045
load_pf = 0.00177

[[c_ramp]]
cell = "sg13g2_a22oi_1"
pin = "B1"
edge = "fall"
state = "A1=1 A2=0 B2=1"
slew_ns = 0.25
load_pf = 0.245

[[c_ramp]]
cell = "sg13g2_a22oi_1"
pin = "A2"
edge = "rise"
state = "A1=1 B1=0 B2=0"
slew_ns = 2.0
load_pf = 0.02

[[c_ramp]]
cell = "sg13g2_xnor2_1"
pin = "B"
edge = "rise"
state = "A=1"
slew_ns = 0.05
load_pf = 0.1

[[c_ramp]]
cell = "sg13g2_buf_8"
pin = "A"
edge = "fall"
state = "no side inputs"
slew_ns = 0.46
load_pf = 1.9

# C_total and C_held: slews and loads between the points of each table, both edges, one in the
# last interval of each axis

[[held]]
cell = "sg13g2_nor3_2"
pin = "C"
edge = "rise"
state = "A=0 B=0"
slew_ns = 0.21
load_pf = 0.05

[[held]]
cell = "sg13g2_nor3_2"
pin = "C"
edge = "fall"
state = "A=0 B=1"
slew_ns = 0.045
load_pf = 0.2

[[held]]
cell = "sg13g2_nor3_2"
pin = "A"
edge = "rise"
state = "B=1 C=0"
slew_ns = 2.2
load_pf = 0.0361

[[held]]
cell = "sg13g2_nor3_2"
pin = "A"
edge = "rise"
state = "B=0 C=0"
slew_ns = 0.03
load_pf = 0.55

[[held]]
cell = "sg13g2_nor3_2"
pin = "A"
edge = "fall"
state = "B=0 C=0"
slew_ns = 0.03
load_pf = 0.26

[[held]]
cell = "sg13g2_nor3_2"
pin = "B"
edge = "fall"
state = "A=1 C=0"
slew_ns = 0.25
load_pf = 0.02

[[held]]
cell = "sg13g2_nand2_1"
pin = "B"
edge = "fall"
state = "A=1"
slew_ns = 0.9
load_pf = 0.0033

[[held]]
cell = "sg13g2_nand2_1"
pin = "A"
edge = "rise"
state = "B=0"
slew_ns = 0.5
load_pf = 0.04

[[held]]
cell = "sg13g2_inv_1"
pin = "A"
edge = "rise"
state = "no side inputs"
slew_ns = 0.115
load_pf = 0.2

[[held]]
cell = "sg13g2_inv_1"
pin = "A"
edge = "fall"
state = "no side inputs"
slew_ns = 1.9
load_pf = 0.008

[[held]]
cell = "sg13g2_a22oi_1"
pin = "B2"
edge = "rise"
state = "A1=0 A2=1 B1=1"
slew_ns = 0.35
load_pf = 0.2

[[held]]
cell = "sg13g2_xnor2_1"
pin = "A"
edge = "fall"
state = "B=0"
slew_ns = 2.0
load_pf = 0.005

[[held]]
cell = "sg13g2_buf_8"
pin = "A"
edge = "rise"
state = "no side inputs"
slew_ns = 0.1
load_pf = 1.45

# C-V: biases as shares of VDD between grid points, half way between points that refinement or
# its checks can reach (multiples of VDD / 1536), on each curve, one in the first and one in
# the last interval

[[cv]]
cell = "sg13g2_nor3_2"
pin = "C"
state = "A=0 B=0"
curve = "free"
bias_share = 0.476237

[[cv]]
cell = "sg13g2_nor3_2"
pin = "C"
state = "A=0 B=0"
curve = "clamped_rise"
bias_share = 0.361654

[[cv]]
cell = "sg13g2_nor3_2"
pin = "C"
state = "A=0 B=1"
curve = "clamped_fall"
bias_share = 0.981445

[[cv]]
cell = "sg13g2_nor3_2"
pin = "A"
state = "B=0 C=0"
curve = "clamped_fall"
bias_share = 0.027669

[[cv]]
cell = "sg13g2_nor3_2"
pin = "B"
state = "A=1 C=1"
curve = "free"
bias_share = 0.709961

[[cv]]
cell = "sg13g2_nand2_1"
pin = "A"
state = "B=1"
curve = "free"
bias_share = 0.524414

[[cv]]
cell = "sg13g2_nand2_1"
pin = "B"
state = "A=1"
curve = "clamped_rise"
bias_share = 0.260091

[[cv]]
cell = "sg13g2_inv_1"
pin = "A"
state = "no side inputs"
curve = "free"
bias_share = 0.461263

[[cv]]
cell = "sg13g2_inv_1"
pin = "A"
state = "no side inputs"
curve = "clamped_fall"
bias_share = 0.617513

[[cv]]
cell = "sg13g2_a22oi_1"
pin = "A1"
state = "A2=1 B1=0 B2=0"
curve = "clamped_rise"
bias_share = 0.260742

[[cv]]
cell = "sg13g2_xnor2_1"
pin = "A"
state = "B=0"
curve = "free"
bias_share = 0.716471

[[cv]]
cell = "sg13g2_buf_8"
pin = "A"
state = "no side inputs"
curve = "clamped_fall"
bias_share = 0.976888
