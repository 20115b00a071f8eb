* level.spice : test case included by top.sp
.subckt level a b
r1 a b 1k
.ends level
