* Folded-cascode OTA
.subckt ota vdd vss vip vin outp outn foldp foldn vbp vbpc vbnc vbn

* TAIL
* Not cascoded, because at ss_cold only about 0.3 V is left above the pair's
* source. L = 2 holds its drain-induced current change to about 15 percent
* between ss_cold and ff_hot, which the correction current must absorb.
xmtail  cs    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=700 nf=70 ad=101.5 as=104.4 pd=720.3 ps=740.88

* INPUT PAIR
* The n-well sits at the common source, which saves the 70 mV of body effect.
xminp   foldp vip   cs    cs   sky130_fd_pr__pfet_01v8_lvt l=0.5 w=320 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86 ; gm 1.85 mS
xminn   foldn vin   cs    cs   sky130_fd_pr__pfet_01v8_lvt l=0.5 w=320 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86

* FOLDING SINKS
* 252 uA each at tt: 134 from the pair, 36 of correction, 82 for the cascode.
* L = 2 because their gm is 2.4 times the pair's and their noise dominates.
xmsinkp foldp vbn   vss   vss  sky130_fd_pr__nfet_01v8 l=2 w=500 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08
xmsinkn foldn vbn   vss   vss  sky130_fd_pr__nfet_01v8 l=2 w=500 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08

* NMOS CASCODES
xmcasnp outp  vbnc  foldp vss  sky130_fd_pr__nfet_01v8 l=0.5 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 ; density of the vbnc diode
xmcasnn outn  vbnc  foldn vss  sky130_fd_pr__nfet_01v8 l=0.5 w=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* PMOS CASCODES AND SOURCES
* 87 uA, of which 5 feed the level shifter. The peak load current is about 20 uA.
xmcaspp outp  vbpc  srcp  vdd  sky130_fd_pr__pfet_01v8_lvt l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmcaspn outn  vbpc  srcn  vdd  sky130_fd_pr__pfet_01v8_lvt l=0.5 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmsrcp  srcp  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=240 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
xmsrcn  srcn  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=240 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
.ends ota
