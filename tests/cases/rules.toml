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
rule = "TM2.c"
layer = [134, 0]
width = 6.0
run = 60.0
limit = 5.0
