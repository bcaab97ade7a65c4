* Cascode current-mirror bias generator
.subckt bias vdd vss iref vbp vbpc vbnc vbn vmc cmg ena lp

* MODE INVERTERS
* en and enb are ena buffered and inverted, lpb is lp inverted.
xmien   enb   ena   vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiep   enb   ena   vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmibn   en    enb   vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmibp   en    enb   vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmiln   lpb   lp    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmilp   lpb   lp    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT LEG
* iref enters a single NMOS diode stacked on a resistor, so the pin sits at
* Vgs + 0.2 V (about 1.0 V at ss_cold) and a source on VDD keeps its headroom.
xmnb    iref  iref  nb    vss  sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrb     nb    vss   vss   sky130_fd_pr__res_high_po_1p41 l=85.07    ; 0.2 V sets the folding-node level
xrfc    iref  vbnc  vss   sky130_fd_pr__res_high_po_0p69 l=20.38    ; line filter, no DC current

* DEGENERATED COPIES OF IREF
* Same Vgs and resistor as the input leg, so each carries iref without a
* feedback loop and the generator needs no start-up circuit.
xmnx    vbp   vbnc  nx    vss  sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrx     nx    vss   vss   sky130_fd_pr__res_high_po_1p41 l=85.07
xmny    vbpc  vbnc  ny    vss  sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xry     ny    vss   vss   sky130_fd_pr__res_high_po_1p41 l=85.07

* PMOS REFERENCE
* A plain diode. Its Vsd is its Vsg, not the 0.3 V of the sources it feeds, so
* every PMOS current sits a few percent low, and the NMOS family, fed from the
* cascoded copy xmp1, follows by the same ratio. A wide-swing cascode here had
* no room left for its own cascode at ff_hot, where the lvt Vsg is 0.47 V.
xmp0    vbp   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74

* HALF CURRENT
* In lp a twin of the PMOS reference joins it through a switch in its drain,
* so every current mirrored from vbp, and through xmp1 from vbn, halves at
* the same densities. The switch carries 5 uA, and its drop only lowers the
* twin's Vsd. The cascode gate's diode keeps its full current, so the
* sources keep the Vsd they have in full band. With a twin there too, every
* margin shrank by the square root of two and the sources kept 46 mV at
* ss_cold.
xmp0h   p0h   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xmslp0  p0h   lpb   vbp   vdd  sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS CASCODE GATE
* A diode at twenty times the cascodes' current density. The sources keep
* Vsg(xmpb) - Vsg(cascode) of Vsd, which grows with their Vdsat over corners.
xmpb    vbpc  vbpc  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS SINK GATE, WIDE SWING
xmp1    p2    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xmpc1   nref  vbpc  p2    vdd  sky130_fd_pr__pfet_01v8_lvt l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnc0   nref  vbnc  n0    vss  sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn0    n0    nref  vss   vss  sky130_fd_pr__nfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xrfn    nref  vbn   vss   sky130_fd_pr__res_high_po_0p69 l=20.38    ; line filter, no DC current

* MC GATE
* Mc's gate sits below a copy of cmg by the Vsg of a self-cascode (xmcr over
* a long xmcq) at a fixed current. xmcr works in triode at 10 to 15 mV of Vsd,
* as Mc does at none, so the two share the short-channel effects that made a
* diode replica at full Vsd put Rc highest where stage 2 is strongest. Rc
* stays within 8.4 to 12.4 kOhm over corners and skews. The copy of cmg comes
* from a unity-gain follower, so no DC current is drawn from cmg, and the
* sink on the mirror's diode side matches the replica's, so both halves of
* the follower carry the same current.
xmcf    fd    cmg   fs    vss  sky130_fd_pr__nfet_01v8_lvt l=2 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcd    cx    cx    fs    vss  sky130_fd_pr__nfet_01v8_lvt l=2 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcs    fs    vbn   vss   vss  sky130_fd_pr__nfet_01v8 l=2 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74           ; 20 uA
xmcm    fd    fd    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt l=4 w=56 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
xmcp    cx    fd    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt l=4 w=56 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9    ; 0.35 V of Vsd at fs_hot
xmck    fd    vbn   vss   vss  sky130_fd_pr__nfet_01v8 l=4 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcr    rd    vmc   cx    cx   sky130_fd_pr__pfet_01v8_lvt l=0.5 w=80 nf=8 ad=11.6 as=13.05 pd=82.32 ps=92.61   ; Mc's L
xmcq    vmc   vmc   rd    cx   sky130_fd_pr__pfet_01v8_lvt l=2 w=160 nf=16 ad=23.2 as=24.65 pd=164.64 ps=175.23
xmcv    vmc   vbn   vss   vss  sky130_fd_pr__nfet_01v8 l=4 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58        ; 1.5 uA

* REPLICA CURRENT IN LP
* Twins of xmcv and xmck join in lp, so the replica keeps three quarters of
* its 1.5 uA while vbn halves. Rc falls as the replica's current rises, and
* three quarters balances the common-mode loop's gain margin at sf_cold
* against its phase margin at fs_hot (11.8 dB and 58.7 deg in lp).
xmcvh   vmc   vbn   cvh   vss  sky130_fd_pr__nfet_01v8 l=4 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmscv   cvh   lp    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmckh   fd    vbn   ckh   vss  sky130_fd_pr__nfet_01v8 l=4 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmsck   ckh   lp    vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OFF CLAMPS
* With ena low every line goes to the rail that turns its devices off. vmc
* goes to vss, so Mc is fully on and the common-mode zero is in place from
* the first instant of wake-up. iref then flows through xrfc into the vbnc
* clamp.
xmcbp   vbp   en    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcbpc  vbpc  en    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmccmg  cmg   en    vdd   vdd  sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcbnc  vbnc  enb   vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcbn   vbn   enb   vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcvmc  vmc   enb   vss   vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
