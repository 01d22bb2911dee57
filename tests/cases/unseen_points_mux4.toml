# The unseen points of sg13g2_mux4_1, in a file of their own because the cell is built by the
# full run only; pincap verify reads this file by default and runs the points of built cells.
# Slews and loads lie between axis points, one in the last interval of each axis; biases are
# shares of VDD half way between points that refinement or its checks can reach. No point names
# a side state: each is checked on every table state or curve of its pin, because screening
# picks those states and an edge or reference change moves them.

[[c_ramp]]
cell = "sg13g2_mux4_1"
pin = "S0"
edge = "rise"
slew_ns = 0.25
load_pf = 0.245

[[c_ramp]]
cell = "sg13g2_mux4_1"
pin = "A2"
edge = "fall"
slew_ns = 2.0
load_pf = 0.02

[[held]]
cell = "sg13g2_mux4_1"
pin = "S1"
edge = "fall"
slew_ns = 0.35
load_pf = 0.2

[[held]]
cell = "sg13g2_mux4_1"
pin = "A0"
edge = "rise"
slew_ns = 2.0
load_pf = 0.0051

[[cv]]
cell = "sg13g2_mux4_1"
pin = "S1"
curve = "clamped_rise"
bias_share = 0.400798

[[cv]]
cell = "sg13g2_mux4_1"
pin = "A0"
curve = "free"
bias_share = 0.716553
