.subckt pfd VDD VSS REF DIV RST CLR SCLR UP UPB DN DNB WIDE SLIP_UP SLIP_DN SLIP2

* INPUT BUFFERS
* small first stage, equal pin loads on REF and DIV
xrefb1p refn REF VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xrefb1n refn REF VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdivb1p divn DIV VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xdivb1n divn DIV VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* fanout about 3 into the half, the slip stage and the wire
xrefb2p refck refn VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xrefb2n refck refn VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xdivb2p divck divn VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xdivb2n divck divn VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xrstip rstinv RST VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xrstin rstinv RST VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* PRECHARGED HALF, REF
* refpre is discharged while REF is high and the reset is off, and upq rises on the falling
* REF edge. The clocked PMOS sits next to upq so the stack node is charged before the edge.
xrefpu refpre rstb VDD VDD sg13_lv_pmos w=2.5u l=0.13u $ sets the refpre rise inside the reset loop
xrefhold refpre rstinv VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ static hold only
xrefpd1 refpre refck refs VSS sg13_lv_nmos w=1.6u l=0.13u $ re-arms 64 ps after REF rises (tt)
xrefpd2 refs rstb refs2 VSS sg13_lv_nmos w=1.2u l=0.13u $ smaller, it loads rstb
xrefpd3 refs2 rstinv VSS VSS sg13_lv_nmos w=1.6u l=0.13u
xrefev1 refm refpre VDD VDD sg13_lv_pmos w=4u ng=2 l=0.13u $ wide series pair, upq must reach the rail
xrefev2 upq refck refm VDD sg13_lv_pmos w=4u ng=2 l=0.13u
xrefev3 upq refpre VSS VSS sg13_lv_nmos w=1.6u l=0.13u $ ends the pulse 40 ps after refpre

* PRECHARGED HALF, DIV
xdivpu divpre rstb VDD VDD sg13_lv_pmos w=2.5u l=0.13u
xdivhold divpre rstinv VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xdivpd1 divpre divck divs VSS sg13_lv_nmos w=1.6u l=0.13u
xdivpd2 divs rstb divs2 VSS sg13_lv_nmos w=1.2u l=0.13u
xdivpd3 divs2 rstinv VSS VSS sg13_lv_nmos w=1.6u l=0.13u
xdivev1 divm divpre VDD VDD sg13_lv_pmos w=4u ng=2 l=0.13u
xdivev2 dnq divck divm VDD sg13_lv_pmos w=4u ng=2 l=0.13u
xdivev3 dnq divpre VSS VSS sg13_lv_nmos w=1.6u l=0.13u

* RESET
* The NAND pull-down sets the reset pulse (133 ps at tt, 186 at ss_lv_hot, 101 at ff_hv_cold).
* A shorter pulse leaves the later output short of the rail and raises the gain near zero.
xrstp1 rstb upq VDD VDD sg13_lv_pmos w=1u l=0.13u
xrstp2 rstb dnq VDD VDD sg13_lv_pmos w=1u l=0.13u
xrstn1 rstb upq rstn1 VSS sg13_lv_nmos w=2.2u l=0.13u
xrstn2 rstn1 dnq VSS VSS sg13_lv_nmos w=2.2u l=0.13u

* UP OUTPUTS
* Tapered from upq to the 12 fF loads in three stages (tables: inverter FO4 75 ps at tt,
* 95 ps at ss_lv_hot). UP passes a transmission gate and UPB an inverter from the same node,
* sized so the four output edges lie within 2.2 ps at every corner.
xup1p upa upq VDD VDD sg13_lv_pmos w=2.4u l=0.13u
xup1n upa upq VSS VSS sg13_lv_nmos w=1.6u l=0.13u $ low threshold, follows the slow upq rise
xup2p upint upa VDD VDD sg13_lv_pmos w=6u ng=2 l=0.13u
xup2n upint upa VSS VSS sg13_lv_nmos w=3u ng=2 l=0.13u
xup3p UPB upint VDD VDD sg13_lv_pmos w=7u ng=2 l=0.13u
xup3n UPB upint VSS VSS sg13_lv_nmos w=3.5u ng=2 l=0.13u
xuptp UP VSS upint VDD sg13_lv_pmos w=1.6u l=0.13u
xuptn UP VDD upint VSS sg13_lv_nmos w=1.6u l=0.13u

* DN OUTPUTS
xdn1p dna dnq VDD VDD sg13_lv_pmos w=2.4u l=0.13u
xdn1n dna dnq VSS VSS sg13_lv_nmos w=1.6u l=0.13u
xdn2p dnint dna VDD VDD sg13_lv_pmos w=6u ng=2 l=0.13u
xdn2n dnint dna VSS VSS sg13_lv_nmos w=3u ng=2 l=0.13u
xdn3p DNB dnint VDD VDD sg13_lv_pmos w=7u ng=2 l=0.13u
xdn3n DNB dnint VSS VSS sg13_lv_nmos w=3.5u ng=2 l=0.13u
xdntp DN VSS dnint VDD sg13_lv_pmos w=1.6u l=0.13u
xdntn DN VDD dnint VSS sg13_lv_nmos w=1.6u l=0.13u

* WIDE DELAY, UP
* updel rises only when UP has stayed high about 360 ps (tt). Most of that is the rppd and
* MIM time constant (7.8 kohm, 25 fF), and the reset pulse subtracts from it, so the WIDE
* threshold moves less over the corners than either delay.
xupd0p upr upint VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ own driver, an rppd on a chain node made the pulse ends uneven
xupd0n upr upint VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xupdr upr uprc VSS rppd w=0.5u l=15u b=0 $ threshold 150 to 160 ps at tt
xupdc uprc VSS cap_cmim w=4u l=4u
xupd1p upd1 uprc VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ small, slow input ramp
xupd1n upd1 uprc VSS VSS sg13_lv_nmos w=0.2u l=0.13u
xupd2p upd2 upd1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xupd2n upd2 upd1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xupd3p updel upd2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xupd3n updel upd2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* WIDE DELAY, DN
xdnd0p dnr dnint VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xdnd0n dnr dnint VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xdndr dnr dnrc VSS rppd w=0.5u l=15u b=0
xdndc dnrc VSS cap_cmim w=4u l=4u
xdnd1p dnd1 dnrc VDD VDD sg13_lv_pmos w=0.4u l=0.13u
xdnd1n dnd1 dnrc VSS VSS sg13_lv_nmos w=0.2u l=0.13u
xdnd2p dnd2 dnd1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xdnd2n dnd2 dnd1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdnd3p dndel dnd2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xdnd3n dndel dnd2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* WIDE LATCH
* ratioed set, the set devices overpower the long weak pull-up on wideb
xwsup wideb updel VSS VSS sg13_lv_nmos w=1u l=0.13u
xwsdn wideb dndel VSS VSS sg13_lv_nmos w=1u l=0.13u
xwl2p wideb widq VDD VDD sg13_lv_pmos w=0.3u l=0.26u
xwl2n wideb widq VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xwl1p1 wl1m CLR VDD VDD sg13_lv_pmos w=1u l=0.13u $ fast widq rise, it latches the set
xwl1p2 widq wideb wl1m VDD sg13_lv_pmos w=1u l=0.13u
xwl1n1 widq CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xwl1n2 widq wideb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xwop WIDE wideb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xwon WIDE wideb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* SLIP DETECT, REF
* rslpre is discharged while REF is high and the half cannot fire (UP still high, or refpre
* not yet re-armed after the reset), and refslip then rises on the REF falling edge. It uses
* upint, which rises 127 ps after refck, so the edge that does fire never reaches it.
xrslp1 rslm refpre VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum sizes, the stage has half a period
xrslp2 rslpre upint rslm VDD sg13_lv_pmos w=0.6u l=0.13u
xrslp3 rslpre rstinv VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xrsln1 rslpre refck rsln1 VSS sg13_lv_nmos w=0.3u l=0.13u
xrsln2 rsln1 rstinv rsln2 VSS sg13_lv_nmos w=0.3u l=0.13u
xrsln3 rsln2 refpre VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrsln4 rsln2 upint VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrslev1 rslm2 rslpre VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xrslev2 refslip refck rslm2 VDD sg13_lv_pmos w=0.6u l=0.13u
xrslev3 refslip rslpre VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* SLIP DETECT, DIV
xdslp1 dslm divpre VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xdslp2 dslpre dnint dslm VDD sg13_lv_pmos w=0.6u l=0.13u
xdslp3 dslpre rstinv VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xdsln1 dslpre divck dsln1 VSS sg13_lv_nmos w=0.3u l=0.13u
xdsln2 dsln1 rstinv dsln2 VSS sg13_lv_nmos w=0.3u l=0.13u
xdsln3 dsln2 divpre VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdsln4 dsln2 dnint VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdslev1 dslm2 dslpre VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xdslev2 divslip divck dslm2 VDD sg13_lv_pmos w=0.6u l=0.13u
xdslev3 divslip dslpre VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* SLIP_UP LATCH
* minimum NOR latches, the slip pulses last until the next re-arm
xsuap1 suam refslip VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xsuap2 sub suq suam VDD sg13_lv_pmos w=0.6u l=0.13u
xsuan1 sub refslip VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsuan2 sub suq VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsubp1 subm1 SCLR VDD VDD sg13_lv_pmos w=0.9u l=0.13u
xsubp2 subm2 RST subm1 VDD sg13_lv_pmos w=0.9u l=0.13u
xsubp3 suq sub subm2 VDD sg13_lv_pmos w=0.9u l=0.13u
xsubn1 suq SCLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsubn2 suq RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsubn3 suq sub VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsuop SLIP_UP sub VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xsuon SLIP_UP sub VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* SLIP_DN LATCH
xsdap1 sdam divslip VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xsdap2 sdb sdq sdam VDD sg13_lv_pmos w=0.6u l=0.13u
xsdan1 sdb divslip VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsdan2 sdb sdq VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsdbp1 sdbm1 SCLR VDD VDD sg13_lv_pmos w=0.9u l=0.13u
xsdbp2 sdbm2 RST sdbm1 VDD sg13_lv_pmos w=0.9u l=0.13u
xsdbp3 sdq sdb sdbm2 VDD sg13_lv_pmos w=0.9u l=0.13u
xsdbn1 sdq SCLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsdbn2 sdq RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsdbn3 sdq sdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsdop SLIP_DN sdb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xsdon SLIP_DN sdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* SECOND SLIP
* armq is set only once the first slip pulse has ended, so one pulse never counts twice.
xqtp1 qtm refslip VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xqtp2 quiet divslip qtm VDD sg13_lv_pmos w=0.6u l=0.13u
xqtn1 quiet refslip VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xqtn2 quiet divslip VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xfsp1 fsm suq VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xfsp2 noslip sdq fsm VDD sg13_lv_pmos w=0.6u l=0.13u
xfsn1 noslip suq VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xfsn2 noslip sdq VSS VSS sg13_lv_nmos w=0.3u l=0.13u

xasp1 asm1 noslip VDD VDD sg13_lv_pmos w=0.9u l=0.13u
xasp2 asm2 refslip asm1 VDD sg13_lv_pmos w=0.9u l=0.13u
xasp3 armset divslip asm2 VDD sg13_lv_pmos w=0.9u l=0.13u
xasn1 armset noslip VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xasn2 armset refslip VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xasn3 armset divslip VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xaap1 aam armset VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xaap2 armb armq aam VDD sg13_lv_pmos w=0.6u l=0.13u
xaan1 armb armset VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xaan2 armb armq VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xabp1 abm1 SCLR VDD VDD sg13_lv_pmos w=0.9u l=0.13u
xabp2 abm2 RST abm1 VDD sg13_lv_pmos w=0.9u l=0.13u
xabp3 armq armb abm2 VDD sg13_lv_pmos w=0.9u l=0.13u
xabn1 armq SCLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xabn2 armq RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xabn3 armq armb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

xtsp1 tsm armb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xtsp2 twoset quiet tsm VDD sg13_lv_pmos w=0.6u l=0.13u
xtsn1 twoset armb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xtsn2 twoset quiet VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xtap1 tam twoset VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xtap2 twob twoq tam VDD sg13_lv_pmos w=0.6u l=0.13u
xtan1 twob twoset VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xtan2 twob twoq VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xtbp1 tbm1 SCLR VDD VDD sg13_lv_pmos w=0.9u l=0.13u
xtbp2 tbm2 RST tbm1 VDD sg13_lv_pmos w=0.9u l=0.13u
xtbp3 twoq twob tbm2 VDD sg13_lv_pmos w=0.9u l=0.13u
xtbn1 twoq SCLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xtbn2 twoq RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xtbn3 twoq twob VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xtop SLIP2 twob VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xton SLIP2 twob VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* WIRE LOADS
cwrefck refck VSS 2f
cwdivck divck VSS 2f
cwrst rstb VSS 2f
cwup UP VSS 2f
cwupb UPB VSS 2f
cwdn DN VSS 2f
cwdnb DNB VSS 2f

.ends pfd
