# inputs of the project's own rule checks, in um
# every case also holds a contacted tie beside a small n+ square, so the tie rule has its figure

[tie]
nplus = [0.0, 0.0, 1.0, 1.0]
# the tie's near edge sits this far from the n+ square's far edge
distances = [19.0, 21.0]
limit = 20.0

# each rule is tried with the neighbour just inside and just outside its least space
[[wide]]
rule = "M1.e"
layer = [8, 0]
width = 0.5
run = 2.0
limit = 0.22

[[wide]]
rule = "M1.f"
layer = [8, 0]
width = 12.0
run = 12.0
limit = 0.6

[[wide]]
rule = "M2.e"
layer = [10, 0]
width = 0.5
run = 2.0
limit = 0.24

[[wide]]
rule = "M2.f"
layer = [10, 0]
width = 12.0
run = 12.0
limit = 0.6

[[wide]]
rule = "M3.e"
layer = [30, 0]
width = 0.5
run = 2.0
limit = 0.24

[[wide]]
rule = "M3.f"
layer = [30, 0]
width = 12.0
run = 12.0
limit = 0.6

[[wide]]
rule = "M4.e"
layer = [50, 0]
width = 0.5
run = 2.0
limit = 0.24

[[wide]]
rule = "M4.f"
layer = [50, 0]
width = 12.0
run = 12.0
limit = 0.6

[[wide]]
rule = "M5.e"
layer = [67, 0]
width = 0.5
run = 2.0
limit = 0.24

[[wide]]
rule = "M5.f"
layer = [67, 0]
width = 12.0
run = 12.0
limit = 0.6

[[wide]]
rule = "TM2.bR"
layer = [134, 0]
width = 6.0
run = 60.0
limit = 5.0

# drawn shapes with the answer of the kit's rule: worst is the figure printed for rule, or none
# when no line is wide over a long enough run; broken says whether the script must exit 1.
# each rectangle is [layer, datatype, x0, y0, x1, y1]

[[shape]]
name = "m1_run_under_1um"
rule = "M1.e"
rects = [[8, 0, 10.0, 10.0, 10.5, 10.9], [8, 0, 10.7, 10.0, 11.0, 10.9]]
worst = "none"
broken = false

[[shape]]
name = "m1_run_of_1um"
rule = "M1.e"
rects = [[8, 0, 10.0, 10.0, 10.5, 11.0], [8, 0, 10.7, 10.0, 11.0, 11.0]]
worst = "none"
broken = false

[[shape]]
name = "m1_run_over_1um"
rule = "M1.e"
rects = [[8, 0, 10.0, 10.0, 10.5, 11.1], [8, 0, 10.7, 10.0, 11.0, 11.1]]
worst = 0.2
broken = true

# a narrow line that ends in a wide landing pad, flush on the side of its neighbour: only the pad
# is wide, and it runs 0.8 um beside the neighbour
[[shape]]
name = "m2_flush_pad_beside_narrow_line"
rule = "M2.e"
rects = [[10, 0, 10.0, 10.0, 10.3, 15.0], [10, 0, 9.5, 15.0, 10.3, 15.8], [10, 0, 10.53, 10.0, 10.83, 15.8]]
worst = "none"
broken = false

# the same line beside a wide one, whose whole length is wide
[[shape]]
name = "m2_flush_pad_beside_wide_line"
rule = "M2.e"
rects = [[10, 0, 10.0, 10.0, 10.3, 15.0], [10, 0, 9.5, 15.0, 10.3, 15.8], [10, 0, 10.53, 10.0, 11.53, 15.8]]
worst = 0.23
broken = true

# two wide lines: the rule holds, though the kit's deck as installed reports nothing here (its
# check is shielded by the wide part's edges, which lie on both lines' own)
[[shape]]
name = "m2_wide_beside_wide"
rule = "M2.e"
rects = [[10, 0, 10.0, 10.0, 10.6, 13.0], [10, 0, 10.83, 10.0, 11.33, 13.0]]
worst = 0.23
broken = true
kit = "none"
