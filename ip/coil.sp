.subckt coil P N CT VSS

* WINDINGS
* The series resistance sets Q 10.0 at 10 GHz together with the substrate branch (0.61 nH seen there).
l1 P tp 0.3n $ half of the 0.6 nH differential inductance
r1 tp CT 1.82
l2 CT tn 0.3n
r2 tn N 1.82

* OXIDE AND SUBSTRATE
* Estimated port capacitance through the substrate resistance. It takes 3 % off Q at 10 GHz.
cox1 P sub1 10f
rsub1 sub1 VSS 300
cox2 N sub2 10f
rsub2 sub2 VSS 300

.ends coil
