* Two-stage DDA common-mode feedback
.subckt cmfb vdd vss outp outn vcmref foldp foldn cmb cmg vbp vbnc vbn vmc

* LEVEL SHIFTERS
* Three identical 0.15 V shifters. The sinks are L = 8 for matching, because
* a shifter's current error appears in full as common-mode offset.
xrshp   outp    outps   vss  sky130_fd_pr__res_high_po_1p41 l=128.79
xmshp   outps   vbn     vss  vss  sky130_fd_pr__nfet_01v8 l=8 w=26 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74
xrshn   outn    outns   vss  sky130_fd_pr__res_high_po_1p41 l=128.79
xmshn   outns   vbn     vss  vss  sky130_fd_pr__nfet_01v8 l=8 w=26 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74
xrshr   vcmref  refs    vss  sky130_fd_pr__res_high_po_1p41 l=128.79
xmshr   refs    vbn     vss  vss  sky130_fd_pr__nfet_01v8 l=8 w=26 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74

* SHIFTER BYPASS
* The 30 kOhm shifters and the DDA gates make a pole near 20 MHz, where the
* common-mode loop's phase reaches -180 deg. A MIM across each output shifter
* moves that crossing up and adds about 3 dB of gain margin. A larger one
* raises the 2 MHz common-mode line and gains nothing cold. The top plate is
* on the shifted side, so the bottom plate's parasitic loads the output.
xcbp    outps   outp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF
xcbn    outns   outn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* REFERENCE FEED
* A copy of the reference sink, mirrored back into vcmref, so vcmref draws no
* DC current through its source impedance. The copy's drain must sit at the
* reference sink's Vds (refs), since these L = 8 sinks move about 5 percent
* per volt. It is held there by the cascodes, whose gate is refs lifted by a
* PMOS follower, dropped by an equal PMOS diode and lifted again by an NMOS
* diode at the cascodes' density, so no NMOS Vgs is set against a PMOS Vsg.
xmshc   fcopy   vbn     vss  vss  sky130_fd_pr__nfet_01v8 l=8 w=26 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74
xmfcna  fdiode  fgate   fcopy vss sky130_fd_pr__nfet_01v8_lvt l=1 w=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xmfcnb  fdiode  fgate   fcopy vss sky130_fd_pr__nfet_01v8_lvt l=1 w=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16

* FEED MIRROR
* The diode sits at its Vsg and the output at VDD - 0.6 V, and even at L = 12
* these devices move 1.3 to 1.8 percent per volt. The 30 kOhm resistors
* degenerate the mirror about fourfold. A cascoded output does not fit: its
* gate would sit at VDD less two Vsg, which is near 0 V at 1.62 V and -40 C.
xrfdio  vdd     pfdio   vss  sky130_fd_pr__res_high_po_1p41 l=128.79
xmfdio  fdiode  fdiode  pfdio vdd sky130_fd_pr__pfet_01v8_lvt l=12 w=84 nf=12 ad=12.18 as=14.21 pd=87.48 ps=102.06
xrfeed  vdd     pfeed   vss  sky130_fd_pr__res_high_po_1p41 l=128.79
xmfeed  vcmref  fdiode  pfeed vdd sky130_fd_pr__pfet_01v8_lvt l=12 w=84 nf=12 ad=12.18 as=14.21 pd=87.48 ps=102.06

* CASCODE GATE
* flev is refs plus a Vsg, and frep is flev less the Vsg of a diode at the
* follower's density, a copy of refs that can take current. The follower
* carries three quarters of the 10 uA source, so the vbp and vbn currents,
* which drift apart by 10 percent over corners, barely move its density.
* Both PMOS keep their well at flev. The NMOS diode matches a cascode half.
xmfsrc  flev    vbp     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xmflev  vss     refs    flev flev sky130_fd_pr__pfet_01v8_lvt l=1 w=84 nf=12 ad=12.18 as=14.21 pd=87.48 ps=102.06
xmfrep  frep    frep    flev flev sky130_fd_pr__pfet_01v8_lvt l=1 w=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xmfsnk  frep    vbn     vss  vss  sky130_fd_pr__nfet_01v8 l=2 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmfgsrc fgate   vbp     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmfgdio fgate   fgate   frep vss  sky130_fd_pr__nfet_01v8_lvt l=1 w=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16

* MIDPOINT FOLLOWERS
* The split feed cascode once hung on the pairs' midpoints (wa, wb), and its
* gate current took out about a quarter of the DDA's 2 MHz common-mode line.
* This follower pair keeps that load now that the cascodes are held at refs.
xmfma   vdd     wa      fmid vss  sky130_fd_pr__nfet_01v8_lvt l=1 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmfmb   vdd     wb      fmid vss  sky130_fd_pr__nfet_01v8_lvt l=1 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmfmsnk fmid    vbn     vss  vss  sky130_fd_pr__nfet_01v8 l=8 w=26 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74

* DDA PAIR A, OUTP AGAINST REFERENCE
* Split tails with a resistor between the sources: no DC drop at balance,
* and a linear range of about +/-0.4 V at the gates. The pair is kept at 40/1
* because the 30 kOhm shifter drives its gates. Each device keeps its well at
* its own source, because a common well adds body effect that doubles the
* 2 MHz common-mode line, so the pair is drawn as a cross-quad of four wells.
* Those wells put about 160 fF on each source, and the 1 MHz current through
* it mixes with the pair's own nonlinearity into a 2 MHz common-mode line, so
* the tails run 10 uA: the line falls with the square of the tail current.
* The resistor is split at its midpoint, the pair's mean source level.
xmta1   sa1     vbp     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt l=8 w=128 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xmta2   sa2     vbp     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt l=8 w=128 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xrdega1 sa1     wa      vss  sky130_fd_pr__res_high_po_1p41 l=128.67
xrdega2 wa      sa2     vss  sky130_fd_pr__res_high_po_1p41 l=128.67
xma1    fa      outps   sa1  sa1  sky130_fd_pr__pfet_01v8_lvt l=1 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xma2    fb      refs    sa2  sa2  sky130_fd_pr__pfet_01v8_lvt l=1 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* DDA PAIR B, OUTN AGAINST REFERENCE
xmtb1   sb1     vbp     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt l=8 w=128 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xmtb2   sb2     vbp     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt l=8 w=128 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xrdegb1 sb1     wb      vss  sky130_fd_pr__res_high_po_1p41 l=128.67
xrdegb2 wb      sb2     vss  sky130_fd_pr__res_high_po_1p41 l=128.67
xmb1    fa      outns   sb1  sb1  sky130_fd_pr__pfet_01v8_lvt l=1 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmb2    fb      refs    sb2  sb2  sky130_fd_pr__pfet_01v8_lvt l=1 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* STAGE-1 SINKS AND CASCODES
* The sinks hold the matching area, because 1 nA here is 20 uV of common-mode
* error at Gm1 = 50 uS. Each carries two tail currents and the mirror's 2 uA.
xmsnka  fa      vbn     vss  vss  sky130_fd_pr__nfet_01v8 l=8 w=124 nf=16 ad=17.98 as=20.2275 pd=128.64 ps=144.72
xmsnkb  fb      vbn     vss  vss  sky130_fd_pr__nfet_01v8 l=8 w=124 nf=16 ad=17.98 as=20.2275 pd=128.64 ps=144.72
xmcsa   ma      vbnc    fa   vss  sky130_fd_pr__nfet_01v8 l=0.5 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcsb   cmb     vbnc    fb   vss  sky130_fd_pr__nfet_01v8 l=0.5 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* STAGE-1 MIRROR
* Small and degenerated, so its pole stays well above the crossover. The
* 20 kOhm resistors leave it 50 mV over its Vdsat in the 0.33 V that cmb
* leaves at fs_hot.
xrmira  vdd     pma     vss  sky130_fd_pr__res_high_po_1p41 l=86.26
xmmira  ma      ma      pma  vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrmirb  vdd     pmb     vss  sky130_fd_pr__res_high_po_1p41 l=86.26
xmmirb  cmb     ma      pmb  vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* COMPENSATION
* Cc at the outputs and Mc at the stage-2 gate end, so Mc's channel stays at
* the DC level of cmb and Rc does not follow the swing. Mc is tied to cmg, not
* cmb: the top joins the two, and a loop-gain break between them then cuts the
* Cc path as well, which on the cmb side closes a local loop through stage 1.
* Above the crossover the loop sits on a shelf 6 to 12 dB down, whose height
* follows stage 2's gm times Rc, and its gain margin is set there. Mc's gate
* replica in bias holds Rc within 8.4 to 12.4 kOhm over corners, and Mc is
* wide because at 1.62 V and -40 C cmg sits only 0.15 V above its threshold.
xccp    outp    cc      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1.0 pF
xccn    outn    cc      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xmc     cc      vmc     cmg  cmg  sky130_fd_pr__pfet_01v8_lvt l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; 8 to 13 kOhm

* STAGE 2
* Correction sources into the folding nodes, 37 uA each at tt. W/L 36 is a
* compromise: weaker leaves the stage-1 mirror no Vsd at ff_hot, stronger
* leaves vmc no room at ss_cold.
xm2p    foldp   cmg     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt l=0.5 w=18 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
xm2n    foldn   cmg     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt l=0.5 w=18 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
.ends cmfb
