.subckt bias VDD VSS EN ITAIL VBASE ICML_IQ ICML_BI ICML_BQ ICML_OI ICML_OQ ICML_H1 ICML_H2 ICML_H3 ICML_C2C
+ ICP IFOL_CP IFOL_CAL IFOL_PRE IWIN
itail VDD ITAIL 100u
vbase VBASE VSS 1.0
iiq VDD ICML_IQ 100u
ibi VDD ICML_BI 100u
ibq VDD ICML_BQ 100u
ioi VDD ICML_OI 100u
ioq VDD ICML_OQ 100u
ih1 VDD ICML_H1 100u
ih2 VDD ICML_H2 100u
ih3 VDD ICML_H3 200u
ic2c VDD ICML_C2C 100u
icp VDD ICP 50u
ifcp VDD IFOL_CP 20u
ifcal VDD IFOL_CAL 20u
ifpre VDD IFOL_PRE 20u
iwin VDD IWIN 20u
.ends bias
