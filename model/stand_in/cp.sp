.subckt cp VDD VSS UP UPB DN DNB EN IREF OUT DUMP
rload IREF VSS 10k
bpump VDD OUT I = {icp} * (V(EN) > 0.6 ? 1 : 0) * (tanh((V(UP) - V(VDD) / 2) * 20) - tanh((V(DN) - V(VDD) / 2) * 20)) / 2
.ends cp
