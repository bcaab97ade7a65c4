* Folded-cascode OTA
.subckt ota vdd vss vip vin outp outn foldp foldn vbp vbpc vbnc vbn

* TAIL
* Not cascoded, because at ss_cold only about 0.3 V is left above the pair's
* source. L = 2 holds its drain-induced current change to about 12 percent
* between ss_cold and ff_hot, which the correction current must absorb.
xmtail  cs    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=1200 nf=120 ad=174 as=176.9 pd=1234.8 ps=1255.38

* INPUT PAIR
* The n-well sits at the common source, which saves the 70 mV of body effect.
xminp   foldp vip   cs    cs   sky130_fd_pr__pfet_01v8_lvt l=0.5 w=480 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.5 ; gm 2.9 mS
xminn   foldn vin   cs    cs   sky130_fd_pr__pfet_01v8_lvt l=0.5 w=480 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.5

* FOLDING SINKS
* 303 uA each at tt: 217 from the pair, 37 of correction, 50 for the cascode.
* Their channel noise dominates, so the pair takes most of their current (gm
* 1.8 times the pair's, against 2.4 with a lighter pair), and L = 2.
xmsinkp foldp vbn   vss   vss  sky130_fd_pr__nfet_01v8 l=2 w=640 nf=64 ad=92.8 as=95.7 pd=658.56 ps=679.14
xmsinkn foldn vbn   vss   vss  sky130_fd_pr__nfet_01v8 l=2 w=640 nf=64 ad=92.8 as=95.7 pd=658.56 ps=679.14

* NMOS CASCODES
xmcasnp outp  vbnc  foldp vss  sky130_fd_pr__nfet_01v8 l=0.5 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; density of the vbnc diode
xmcasnn outn  vbnc  foldn vss  sky130_fd_pr__nfet_01v8 l=0.5 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* PMOS CASCODES AND SOURCES
* 55 uA, of which 5 feed the level shifter. The peak load current is about 20 uA.
xmcaspp outp  vbpc  srcp  vdd  sky130_fd_pr__pfet_01v8_lvt l=0.5 w=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xmcaspn outn  vbpc  srcn  vdd  sky130_fd_pr__pfet_01v8_lvt l=0.5 w=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xmsrcp  srcp  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=160 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
xmsrcn  srcn  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=160 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
.ends ota
