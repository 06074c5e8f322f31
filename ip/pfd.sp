.subckt pfd VDD VSS REF DIV RST CLR SCLR UP UPB DN DNB WIDE SLIP_UP SLIP_DN SLIP2

* INPUT BUFFERS
* small first stage, equal pin loads on REF and DIV
xrefb1p refn REF VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xrefb1n refn REF VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdivb1p divn DIV VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xdivb1n divn DIV VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* fanout about 3 into the half, the slip stages and the wire
xrefb2p refck refn VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xrefb2n refck refn VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xdivb2p divck divn VDD VDD sg13_lv_pmos w=1.6u l=0.13u
xdivb2n divck divn VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xrstip rstinv RST VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ drives the three 2 um flag clears
xrstin rstinv RST VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xsclrp sclrinv SCLR VDD VDD sg13_lv_pmos w=1.6u l=0.13u $ same load as rstinv, SCLR pulses are short
xsclrn sclrinv SCLR VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* PRECHARGED HALF, REF
* refpre is discharged while REF is high and the reset is off, and upq rises on the falling
* REF edge. The clocked PMOS sits next to upq so the stack node is charged before the edge.
xrefpu refpre rstb VDD VDD sg13_lv_pmos w=2.5u l=0.13u $ sets the refpre rise inside the reset loop
xrefhold refpre rstinv VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ static hold only
xrefpd1 refpre refck refs VSS sg13_lv_nmos w=1.6u l=0.13u $ re-arms early in the high half of REF
xrefpd2 refs rstb refs2 VSS sg13_lv_nmos w=1.2u l=0.13u $ smaller, it loads rstb
xrefpd3 refs2 rstinv VSS VSS sg13_lv_nmos w=1.6u l=0.13u
xrefev1 refm refpre VDD VDD sg13_lv_pmos w=4u ng=2 l=0.13u $ wide series pair, upq must reach the rail
xrefev2 upq refck refm VDD sg13_lv_pmos w=4u ng=2 l=0.13u
xrefev3 upq refpre VSS VSS sg13_lv_nmos w=1.6u l=0.13u
* A REF edge that lands while refpre is still discharging leaves refpre and upq at a ratioed
* level, and UP then crept up as late as 1.3 ns after the edge. The keeper closes the loop
* from upq back to refpre so the half settles to one state or the other. Its PMOS
* works only while REF is low and its NMOS only outside the reset, so it fights neither the
* re-arm nor the reset pulse.
xrefkp1 refkm refck VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ a quarter of pd1, re-arm still wins
xrefkp2 refpre upq refkm VDD sg13_lv_pmos w=0.6u l=0.13u
xrefkn1 refpre upq refkn VSS sg13_lv_nmos w=0.6u l=0.13u $ a quarter of refpu, reset still wins
xrefkn2 refkn rstb VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* PRECHARGED HALF, DIV
xdivpu divpre rstb VDD VDD sg13_lv_pmos w=2.5u l=0.13u
xdivhold divpre rstinv VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xdivpd1 divpre divck divs VSS sg13_lv_nmos w=1.6u l=0.13u
xdivpd2 divs rstb divs2 VSS sg13_lv_nmos w=1.2u l=0.13u
xdivpd3 divs2 rstinv VSS VSS sg13_lv_nmos w=1.6u l=0.13u
xdivev1 divm divpre VDD VDD sg13_lv_pmos w=4u ng=2 l=0.13u
xdivev2 dnq divck divm VDD sg13_lv_pmos w=4u ng=2 l=0.13u
xdivev3 dnq divpre VSS VSS sg13_lv_nmos w=1.6u l=0.13u
xdivkp1 divkm divck VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xdivkp2 divpre dnq divkm VDD sg13_lv_pmos w=0.6u l=0.13u
xdivkn1 divpre dnq divkn VSS sg13_lv_nmos w=0.6u l=0.13u
xdivkn2 divkn rstb VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* RESET
* The gate reads upq and dnq through inverters of its own. Fed straight from them, its falling
* output coupled back into the later input while that was still rising, so the later output rose
* up to 12 ps late and the width difference grew faster than the offset. The NOR's pull-up is two
* stacks of opposite order, because one stack put the later input at a different place each way
* and gave 3.7 ps of static offset at ss_lv_hot.
xrsup upr upq VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ small, the only load of the reset on upq
xrsun upr upq VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrsdp dnr dnq VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xrsdn dnr dnq VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrsp1 rsta upr rsp1 VDD sg13_lv_pmos w=1.2u l=0.13u
xrsp2 rsp1 dnr VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xrsp3 rsta dnr rsp2 VDD sg13_lv_pmos w=1.2u l=0.13u
xrsp4 rsp2 upr VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xrsn1 rsta upr VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xrsn2 rsta dnr VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* With the inverters on both sides of the NOR the pulses of lock are about 270 ps at tt. Pulses of
* 125 ps were short against the output chain and the pump's switch drive, and the charge per cycle
* grew 1.8 times as fast as the offset.
xrsbp rstb rsta VDD VDD sg13_lv_pmos w=2u l=0.13u $ both precharge PMOS, stacks and keepers
xrsbn rstb rsta VSS VSS sg13_lv_nmos w=1u l=0.13u

* UP OUTPUTS
* UP is inverted from upa and UPB passes a transmission gate from the same node, sized so the
* four output edges lie within 2 ps at every corner with 12 fF on each.
xup1p upa upq VDD VDD sg13_lv_pmos w=4u ng=2 l=0.13u $ about 20 fF of load
xup1n upa upq VSS VSS sg13_lv_nmos w=2.4u l=0.13u $ a fast fall keeps the later output's pulse whole
xup2p UP upa VDD VDD sg13_lv_pmos w=3.6u ng=2 l=0.13u $ 12 fF pump gate and wire
xup2n UP upa VSS VSS sg13_lv_nmos w=1.8u l=0.13u
xuptp UPB VSS upa VDD sg13_lv_pmos w=1.2u l=0.13u $ matches the inverter delay
xuptn UPB VDD upa VSS sg13_lv_nmos w=0.8u l=0.13u

* DN OUTPUTS
xdn1p dna dnq VDD VDD sg13_lv_pmos w=4u ng=2 l=0.13u
xdn1n dna dnq VSS VSS sg13_lv_nmos w=2.4u l=0.13u
xdn2p DN dna VDD VDD sg13_lv_pmos w=3.6u ng=2 l=0.13u
xdn2n DN dna VSS VSS sg13_lv_nmos w=1.8u l=0.13u
xdntp DNB VSS dna VDD sg13_lv_pmos w=1.2u l=0.13u
xdntn DNB VDD dna VSS sg13_lv_nmos w=0.8u l=0.13u

* WIDE
* widerc rises while UP or DN is high, so the delay runs from the leading output's own edge and
* the reset pulse adds to the width. The RC follows the reset pulse, so their difference stays near
* 190 ps at tt. The NAND is 1.2 um so its own resistance stays well under the rppd's (12.5 kohm
* into 24 fF).
xwnp1 widerc upa VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xwnp2 widerc dna VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xwnn1 widerc upa wn1 VSS sg13_lv_nmos w=1.2u l=0.13u
xwnn2 wn1 dna VSS VSS sg13_lv_nmos w=1.2u l=0.13u
xwr widerc widercv VSS rppd w=0.5u l=24u b=0 $ WIDE 463 ps after a long UP rises (tt)
xwc widercv VSS cap_cmim w=4u l=4u
xwdp wideset widercv VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ small, slow input ramp
xwdn wideset widercv VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* ratioed latch, the set PMOS and CLR overpower the long keeper devices
xwset WIDE wideset VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xwclr WIDE CLR VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xwap wideb WIDE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xwan wideb WIDE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xwkp WIDE wideb VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xwkn WIDE wideb VSS VSS sg13_lv_nmos w=0.2u l=1u

* SLIP DETECT, REF
* A REF edge slips when it gives no fresh UP pulse. upbusy holds whether UP was high when REF
* fell, and upwait stays high until UP itself rises in the same low half of REF. The flag is
* set from that outcome: busy at the edge, or no pulse while refpre is high. A normal edge never
* turns the stack on, because refpre and upbusy are both low when REF falls. upwait follows UP
* and not upq, because upq can rise half way on a near miss that the outputs never pass on.
* minimum sizes, the stages have half a period
xupbp1 upbm refn VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xupbp2 upbusy upa upbm VDD sg13_lv_pmos w=0.6u l=0.13u
xupbn1 upbusy refck upbn VSS sg13_lv_nmos w=0.3u l=0.13u
xupbn2 upbn upa VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xupwp upwait refn VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xupwn1 upwait refn upwn VSS sg13_lv_nmos w=0.6u l=0.13u
xupwn2 upwn UP VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* set stacks, three in series against the long keeper of the flag
xups1 slipupb refn upset1 VSS sg13_lv_nmos w=0.8u l=0.13u
xups2 upset1 upwait upset2 VSS sg13_lv_nmos w=0.8u l=0.13u
xups3 upset2 refpre VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xups4 upset1 upbusy VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xupt1 slip2b refn uptwo1 VSS sg13_lv_nmos w=0.8u l=0.13u
xupt2 uptwo1 upwait uptwo2 VSS sg13_lv_nmos w=0.8u l=0.13u
xupt3 uptwo2 refpre uptwo3 VSS sg13_lv_nmos w=0.6u l=0.13u
xupt4 uptwo1 upbusy uptwo3 VSS sg13_lv_nmos w=0.8u l=0.13u
xupt5 uptwo3 uparm VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xupt6 uptwo3 SLIP_DN VSS VSS sg13_lv_nmos w=0.8u l=0.13u
* SLIP_UP as it was before this edge. A single PMOS pass device let the clock edge couple
* uparm up to 0.7 V, so a full transmission gate is used.
xupan SLIP_UP refck uparm VSS sg13_lv_nmos w=0.3u l=0.13u
xupap SLIP_UP refn uparm VDD sg13_lv_pmos w=0.6u l=0.13u

* SLIP DETECT, DIV
xdnbp1 dnbm divn VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xdnbp2 dnbusy dna dnbm VDD sg13_lv_pmos w=0.6u l=0.13u
xdnbn1 dnbusy divck dnbn VSS sg13_lv_nmos w=0.3u l=0.13u
xdnbn2 dnbn dna VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdnwp dnwait divn VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xdnwn1 dnwait divn dnwn VSS sg13_lv_nmos w=0.6u l=0.13u
xdnwn2 dnwn DN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xdns1 slipdnb divn dnset1 VSS sg13_lv_nmos w=0.8u l=0.13u
xdns2 dnset1 dnwait dnset2 VSS sg13_lv_nmos w=0.8u l=0.13u
xdns3 dnset2 divpre VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xdns4 dnset1 dnbusy VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xdnt1 slip2b divn dntwo1 VSS sg13_lv_nmos w=0.8u l=0.13u
xdnt2 dntwo1 dnwait dntwo2 VSS sg13_lv_nmos w=0.8u l=0.13u
xdnt3 dntwo2 divpre dntwo3 VSS sg13_lv_nmos w=0.6u l=0.13u
xdnt4 dntwo1 dnbusy dntwo3 VSS sg13_lv_nmos w=0.8u l=0.13u
xdnt5 dntwo3 dnarm VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xdnt6 dntwo3 SLIP_UP VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xdnan SLIP_DN divck dnarm VSS sg13_lv_nmos w=0.3u l=0.13u
xdnap SLIP_DN divn dnarm VDD sg13_lv_pmos w=0.6u l=0.13u

* SLIP_UP FLAG
* The MIM slows the set by a few hundred ps, so a half that settles late after a near miss
* cannot set the flag on an edge that still fires. The clears act on the slow node itself.
xsuc slipupb VSS cap_cmim w=2u l=2u
xsukp slipupb SLIP_UP VDD VDD sg13_lv_pmos w=0.3u l=0.5u $ weak both ways, the stacks and clears win
xsukn slipupb SLIP_UP VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xsuop SLIP_UP slipupb VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 5 fF of logic input
xsuon SLIP_UP slipupb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsuclr slipupb sclrinv VDD VDD sg13_lv_pmos w=2u l=0.13u $ clears within a 0.2 ns SCLR at ss_lv_hot
xsurst slipupb rstinv VDD VDD sg13_lv_pmos w=2u l=0.13u

* SLIP_DN FLAG
xsdc slipdnb VSS cap_cmim w=2u l=2u
xsdkp slipdnb SLIP_DN VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xsdkn slipdnb SLIP_DN VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xsdop SLIP_DN slipdnb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xsdon SLIP_DN slipdnb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsdclr slipdnb sclrinv VDD VDD sg13_lv_pmos w=2u l=0.13u
xsdrst slipdnb rstinv VDD VDD sg13_lv_pmos w=2u l=0.13u

* SECOND SLIP
* Set by a slip on either side while a flag was already up. Each side reads its own flag
* through the sampled copy, so the slip that sets SLIP_UP never counts twice.
xs2c slip2b VSS cap_cmim w=2u l=2u
xs2kp slip2b SLIP2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xs2kn slip2b SLIP2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xs2op SLIP2 slip2b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xs2on SLIP2 slip2b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xs2clr slip2b sclrinv VDD VDD sg13_lv_pmos w=2u l=0.13u
xs2rst slip2b rstinv VDD VDD sg13_lv_pmos w=2u l=0.13u

* WIRE LOADS
cwrefck refck VSS 2f
cwdivck divck VSS 2f
cwrst rstb VSS 2f
cwup UP VSS 2f
cwupb UPB VSS 2f
cwdn DN VSS 2f
cwdnb DNB VSS 2f

.ends pfd
