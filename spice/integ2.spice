* Integrator 2, Nagaraj gain- and offset-compensated

* Integrates in p2 and holds in p1.  Half p drives outp and sums at gp
* (the OTA's inverting input), half n drives outn and sums at gn.
* CF2 samples v1 in p1, CB2 and CF3 read outp/inp in p2, and CF3's input
* plate floats in p1 so that its charge never reaches Ch2.
*
* The level above joins otap to outp, otan to outn and cmo to cmc.  Both
* loops open at these port pairs in the stability bench, and the summing
* nodes gp and gn are ports so that it can hold them.
.subckt integ2 v1p v1n inp inn outp outn otap otan cmo cmc gp gn
+ p1 p1b p2 p2b p1d p1db p2d p2db rst rstb bp bpc bnc bref vocm vicm vdd vss

* amplifier and common-mode loop
xota gn gp otap otan cmc bp bpc bnc vdd vss ota
xcmfb otap otan cmo vocm bref p1 p1b p2 p2b vdd vss cmfb

* capacitors
xcap gs2p outp gs2n outn gp cb2p gn cb2n gp cf2p gn cf2n gp cf3p gn cf3n
+ y2p outp y2n outn vss carray2

* integrating capacitor joins the summing node in p2 only
xs2p gs2p gp p2 vss sw_vg
xs2p2 gs2p gp p2 vss sw_vg
xs2n gs2n gn p2 vss sw_vg
xs2n2 gs2n gn p2 vss sw_vg

* hold capacitor: samples the output on vicm in p2, closes the loop in p1
xy2pv y2p vicm p2 vss sw_vg
xy2nv y2n vicm p2 vss sw_vg
xy2pg y2p gp p1 vss sw_vg
xy2ng y2n gn p1 vss sw_vg

* CF2: v1 in p1, plates shorted in p2
xf2p cf2p v1p p1d p1db vdd vss tg_out
xf2n cf2n v1n p1d p1db vdd vss tg_out
xf2s cf2p cf2n p2d p2db vdd vss tg_out

* CB2: own output in p2, plates shorted in p1
xb2p cb2p outp p2d p2db vdd vss tg_out
xb2n cb2n outn p2d p2db vdd vss tg_out
xb2s cb2p cb2n p1d p1db vdd vss tg_out

* CF3: filter input in p2, floating in p1
xf3p cf3p inp p2d p2db vdd vss tg_out
xf3n cf3n inn p2d p2db vdd vss tg_out

* reset: outputs and integrating-capacitor plates shorted
xrso outp outn rst rstb vdd vss tg_out
xrss gs2p gs2n rst vss sw_vg

.ends integ2
