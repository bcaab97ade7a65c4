* Integrator input resistors, feedback capacitors, lp switches and output clamps
.subckt rcnet inp inn vip vin outp outn vdd vss ena lp

* MODE INVERTERS
xmien   enb   ena   vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiep   enb   ena   vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmiln   lpb   lp    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmilp   lpb   lp    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT RESISTORS, 40 KOHM, 80 KOHM IN LP
* Two segments a side. The lp switch shorts the one at the virtual ground,
* where it sees only millivolts. The first segment is 67 Ohm short, the
* switch's 35 Ohm at tt and 32 Ohm more that the ac bench asked for, so
* full band keeps the unity-gain frequency of a single 40 kOhm resistor.
* The second segment makes lp 80 kOhm.
* Fingers of 10 um: the ss model's 5 um bin at l = 0.15 stops on a negative
* Pclm. No capacitor changes its charge at a toggle.
xrinp1  inp   midp  vss   sky130_fd_pr__res_high_po_1p41 l=172.22
xrinp2  midp  vip   vss   sky130_fd_pr__res_high_po_1p41 l=172.66
xmlpp   midp  lpb   vip   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48 ; 35 Ohm at tt, 16 to 93 over corners
xrinn1  inn   midn  vss   sky130_fd_pr__res_high_po_1p41 l=172.22
xrinn2  midn  vin   vss   sky130_fd_pr__res_high_po_1p41 l=172.66
xmlpn   midn  lpb   vin   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48

* FEEDBACK CAPACITORS, 1.88 PF
* Sized for 2.0 MHz at tt with the 500 Ohm source and the OTA's finite gain,
* as two units a side because the MIM generator draws at most 30 x 30 um.
* Top plate on the virtual ground, the bottom plate's parasitic on the output.
xcfp1   vip   outp  sky130_fd_pr__cap_mim_m3_1 w=21.57 l=21.57
xcfp2   vip   outp  sky130_fd_pr__cap_mim_m3_1 w=21.57 l=21.57
xcfn1   vin   outn  sky130_fd_pr__cap_mim_m3_1 w=21.57 l=21.57
xcfn2   vin   outn  sky130_fd_pr__cap_mim_m3_1 w=21.57 l=21.57

* OUTPUT CLAMPS
* Hold both outputs at vss while ena is low.
xmclp   outp  enb   vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcln   outn  enb   vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rcnet
