# C_ramp points that lie between the table's axis points, with one in the last interval of
# each axis; no table deck simulates them, and pincap verify compares the model there with
# a direct run on every table state of the point's pin and edge (a point may name one state
# with state = "A=0 B=1"; none here does, because which states get tables of their own moves
# with the input edge and the reference point). Every slew and load of this file lies off each
# point that refinement of the starting axes can reach (nearer than a tenth of a finest
# interval counts as on it), from the whole load axis and, for a pin with a side state that
# leaves the output still, from the two ends of it. pincap verify and tests/unseen_points.rs
# refuse one that does not.

[[c_ramp]]
cell = "sg13g2_nor3_2"
pin = "C"
edge = "rise"
slew_ns = 0.15
load_pf = 0.015

[[c_ramp]]
cell = "sg13g2_nor3_2"
pin = "C"
edge = "fall"
slew_ns = 0.03
load_pf = 0.4

[[c_ramp]]
cell = "sg13g2_nor3_2"
pin = "A"
edge = "rise"
slew_ns = 1.8
load_pf = 0.0051

[[c_ramp]]
cell = "sg13g2_nor3_2"
pin = "B"
edge = "fall"
slew_ns = 0.3
load_pf = 0.05

[[c_ramp]]
cell = "sg13g2_nand2_1"
pin = "A"
edge = "rise"
slew_ns = 0.07
load_pf = 0.2

[[c_ramp]]
cell = "sg13g2_nand2_1"
pin = "B"
edge = "fall"
slew_ns = 2.0
load_pf = 0.0033

[[c_ramp]]
cell = "sg13g2_inv_1"
pin = "A"
edge = "rise"
slew_ns = 0.6
load_pf = 0.03

[[c_ramp]]
cell = "sg13g2_inv_1"
pin = "A"
edge = "fall"
slew_ns = 2.2
load_pf = 0.25

# the first interval of both axes, where C_ramp climbs as the output starts to switch within
# the ramp; a random draw of eight points found the unrefined 7 by 7 table 6.8 percent low here
[[c_ramp]]
cell = "sg13g2_inv_1"
pin = "A"
edge = "rise"
slew_ns = 0.045
load_pf = 0.00177

[[c_ramp]]
cell = "sg13g2_a22oi_1"
pin = "B1"
edge = "fall"
slew_ns = 0.25
load_pf = 0.245

[[c_ramp]]
cell = "sg13g2_a22oi_1"
pin = "A2"
edge = "rise"
slew_ns = 2.0
load_pf = 0.02

[[c_ramp]]
cell = "sg13g2_xnor2_1"
pin = "B"
edge = "rise"
slew_ns = 0.05
load_pf = 0.1

[[c_ramp]]
cell = "sg13g2_buf_8"
pin = "A"
edge = "fall"
slew_ns = 0.46
load_pf = 1.9

# C_total and C_held: slews and loads between the points of each table, both edges, one in the
# last interval of each axis

[[held]]
cell = "sg13g2_nor3_2"
pin = "C"
edge = "rise"
slew_ns = 0.21
load_pf = 0.05

[[held]]
cell = "sg13g2_nor3_2"
pin = "C"
edge = "fall"
slew_ns = 0.045
load_pf = 0.2

[[held]]
cell = "sg13g2_nor3_2"
pin = "A"
edge = "rise"
slew_ns = 2.2
load_pf = 0.0361

[[held]]
cell = "sg13g2_nor3_2"
pin = "A"
edge = "rise"
slew_ns = 0.03
load_pf = 0.55

[[held]]
cell = "sg13g2_nor3_2"
pin = "A"
edge = "fall"
slew_ns = 0.03
load_pf = 0.26

[[held]]
cell = "sg13g2_nor3_2"
pin = "B"
edge = "fall"
slew_ns = 0.25
load_pf = 0.02

[[held]]
cell = "sg13g2_nand2_1"
pin = "B"
edge = "fall"
slew_ns = 0.9
load_pf = 0.0033

[[held]]
cell = "sg13g2_nand2_1"
pin = "A"
edge = "rise"
slew_ns = 0.5
load_pf = 0.04

[[held]]
cell = "sg13g2_inv_1"
pin = "A"
edge = "rise"
slew_ns = 0.115
load_pf = 0.2

[[held]]
cell = "sg13g2_inv_1"
pin = "A"
edge = "fall"
slew_ns = 1.9
load_pf = 0.008

[[held]]
cell = "sg13g2_a22oi_1"
pin = "B2"
edge = "rise"
slew_ns = 0.35
load_pf = 0.2

[[held]]
cell = "sg13g2_xnor2_1"
pin = "A"
edge = "fall"
slew_ns = 2.0
load_pf = 0.005

[[held]]
cell = "sg13g2_buf_8"
pin = "A"
edge = "rise"
slew_ns = 0.1
load_pf = 1.45

# C-V: biases as shares of VDD between grid points, half way between points that refinement or
# its checks can reach (multiples of VDD / 6144), on every curve of the pin, one in the first
# and one in the last interval

[[cv]]
cell = "sg13g2_nor3_2"
pin = "C"
curve = "free"
bias_share = 0.476318

[[cv]]
cell = "sg13g2_nor3_2"
pin = "C"
curve = "clamped_rise"
bias_share = 0.361735

[[cv]]
cell = "sg13g2_nor3_2"
pin = "C"
curve = "clamped_fall"
bias_share = 0.981527

[[cv]]
cell = "sg13g2_nor3_2"
pin = "A"
curve = "clamped_fall"
bias_share = 0.027751

[[cv]]
cell = "sg13g2_nor3_2"
pin = "B"
curve = "free"
bias_share = 0.710042

[[cv]]
cell = "sg13g2_nand2_1"
pin = "A"
curve = "free"
bias_share = 0.524495

[[cv]]
cell = "sg13g2_nand2_1"
pin = "B"
curve = "clamped_rise"
bias_share = 0.260173

[[cv]]
cell = "sg13g2_inv_1"
pin = "A"
curve = "free"
bias_share = 0.461344

[[cv]]
cell = "sg13g2_inv_1"
pin = "A"
curve = "clamped_fall"
bias_share = 0.617594

[[cv]]
cell = "sg13g2_a22oi_1"
pin = "A1"
curve = "clamped_rise"
bias_share = 0.260824

[[cv]]
cell = "sg13g2_xnor2_1"
pin = "A"
curve = "free"
bias_share = 0.716553

[[cv]]
cell = "sg13g2_buf_8"
pin = "A"
curve = "clamped_fall"
bias_share = 0.976969

# sg13g2_ebufn_2: its input pins as for every cell, and its three-state output Z, whose C_ramp
# with the driver off has a slew axis and no load axis, at one slew inside the axis and one in
# its last interval

[[c_ramp]]
cell = "sg13g2_ebufn_2"
pin = "A"
edge = "rise"
slew_ns = 0.15
load_pf = 0.015

[[c_ramp]]
cell = "sg13g2_ebufn_2"
pin = "TE_B"
edge = "fall"
slew_ns = 2.0
load_pf = 0.009

[[held]]
cell = "sg13g2_ebufn_2"
pin = "TE_B"
edge = "rise"
slew_ns = 0.3
load_pf = 0.02

[[cv]]
cell = "sg13g2_ebufn_2"
pin = "TE_B"
curve = "free"
bias_share = 0.716553

[[output_ramp]]
cell = "sg13g2_ebufn_2"
pin = "Z"
edge = "rise"
slew_ns = 0.15

[[output_ramp]]
cell = "sg13g2_ebufn_2"
pin = "Z"
edge = "fall"
slew_ns = 2.0
