* Folded-cascode OTA
.subckt ota vdd vss vip vin outp outn foldp foldn vbp vbpc vbnc vbn

* TAIL
* Not cascoded, because at ss_cold only about 0.3 V is left above the pair's
* source. L = 2 holds its drain-induced current change to about 15 percent
* between ss_cold and ff_hot, which the correction current must absorb.
xmtail  cs    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=1100 nf=110 ad=159.5 as=162.4 pd=1131.9 ps=1152.48

* INPUT PAIR
* The n-well sits at the common source, which saves the 70 mV of body effect.
xminp   foldp vip   cs    cs   sky130_fd_pr__pfet_01v8_lvt l=0.5 w=510 nf=51 ad=75.4 as=75.4 pd=535.08 ps=535.08 ; gm 1.85 mS
xminn   foldn vin   cs    cs   sky130_fd_pr__pfet_01v8_lvt l=0.5 w=510 nf=51 ad=75.4 as=75.4 pd=535.08 ps=535.08

* FOLDING SINKS
* 252 uA each at tt: 134 from the pair, 36 of correction, 82 for the cascode.
* L = 2 because their gm is 2.4 times the pair's and their noise dominates.
xmsinkp foldp vbn   vss   vss  sky130_fd_pr__nfet_01v8 l=2 w=576 nf=64 ad=83.52 as=86.13 pd=594.56 ps=613.14
xmsinkn foldn vbn   vss   vss  sky130_fd_pr__nfet_01v8 l=2 w=576 nf=64 ad=83.52 as=86.13 pd=594.56 ps=613.14

* NMOS CASCODES
xmcasnp outp  vbnc  foldp vss  sky130_fd_pr__nfet_01v8 l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; density of the vbnc diode
xmcasnn outn  vbnc  foldn vss  sky130_fd_pr__nfet_01v8 l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* PMOS CASCODES AND SOURCES
* 87 uA, of which 5 feed the level shifter. The peak load current is about 20 uA.
xmcaspp outp  vbpc  srcp  vdd  sky130_fd_pr__pfet_01v8_lvt l=0.5 w=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
xmcaspn outn  vbpc  srcn  vdd  sky130_fd_pr__pfet_01v8_lvt l=0.5 w=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
xmsrcp  srcp  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=130 nf=13 ad=20.3 as=20.3 pd=144.06 ps=144.06
xmsrcn  srcn  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=130 nf=13 ad=20.3 as=20.3 pd=144.06 ps=144.06
.ends ota
