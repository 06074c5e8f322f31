.subckt follower VDD VSS IN OUT IBIAS
rload IBIAS VSS 25k
ebuf drive VSS IN VSS 1
rout drive OUT 100
.ends follower
