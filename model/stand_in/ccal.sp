.subckt ccal VDD VSS VC VPRE PRECHARGE
cc VC VSS 1p
rpre VC VPRE 1meg
.ends ccal
