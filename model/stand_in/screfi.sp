.subckt screfi VDD VSS REF VREF IOUT
iout VDD IOUT 16u
.ends screfi
