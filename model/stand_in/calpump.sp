.subckt calpump VDD VSS UP UPB DN DNB EN POL MON IREF OUT DUMP
rload IREF VSS 10k
.ends calpump
