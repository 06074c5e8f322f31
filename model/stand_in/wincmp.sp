.subckt wincmp VDD VSS VC MON VREF VPRE VPT CMP_HI CMP_LO IBIAS
rload IBIAS VSS 25k
rtop VDD VREF 10k
rbot VREF VSS 10k
rpre VREF VPRE 1
rpt VPT VSS 10k
rpt2 VDD VPT 10.87k
rhi CMP_HI VSS 1meg
rlo CMP_LO VSS 1meg
.ends wincmp
