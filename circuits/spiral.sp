* lumped spiral, q of 4.5 at 3 ghz

.subckt spiral a b l=1n
* series loss set at 3 ghz; it also drops dc current
lseries a mid {l}
rseries mid b {2*3.14159265*3e9*l/4.5}
.ends spiral
