* Cascode current-mirror bias generator
.subckt bias vdd vss iref vbp vbpc vbnc vbn vmc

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

* MC GATE REPLICA
* A stage-2 replica at a quarter of its current and the same density gives the
* level of cmg, and a diode below it at 1.8 times Mc's W/L sets vmc. The
* replica is a diode at about 0.7 V of Vsd where stage 2 runs at 1.2 to 1.8 V,
* so at L = 0.5 cmg sits up to 90 mV away from it and Mc's Vsg, and with it
* Rc, moves over corners by that much. Rc stays within 13 to 19 kOhm.
xmpr2   h     h     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmprc   vmc   vmc   h     h    sky130_fd_pr__pfet_01v8_lvt l=0.5 w=9.5 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58
xmnv    vmc   vbn   vss   vss  sky130_fd_pr__nfet_01v8 l=2 w=19 nf=2 ad=2.755 as=5.51 pd=19.58 ps=39.16
.ends bias
