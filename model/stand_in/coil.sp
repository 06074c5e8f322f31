.subckt coil P N CT VSS
rp P CT 100k
rn N CT 100k
.ends coil
