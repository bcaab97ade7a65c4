* Testbench fixtures shared by the decks

* REFERENCE CURRENT
* A PMOS mirror on the bench supply, so iref has the compliance of a real
* reference and not that of an ideal current source.
.subckt iref_mirror vdd out
iset    nset  0     10u
xmpset  nset  nset  vdd  vdd  sky130_fd_pr__pfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpout  out   nset  vdd  vdd  sky130_fd_pr__pfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends iref_mirror

* NEXT INTEGRATOR
* Its two input resistors meet at its virtual ground, which reaches the
* reference only through its feedback capacitors, so the load takes
* differential current and no common-mode current at DC.
.subckt next_stage outp outn vref vss
xrnp    outp  vg    vss  sky130_fd_pr__res_high_po_1p41 l=172.51
xrnn    outn  vg    vss  sky130_fd_pr__res_high_po_1p41 l=172.51
cnext   vg    vref  4p
clp     outp  vss   2p
cln     outn  vss   2p
.ends next_stage

* SOURCE AND SERVO
* sig is the differential source voltage. The servo stands in for the
* modulator's DC loop and holds the differential output at the target. Its
* time constant is over 1 ms, hundreds of times any run, so it cancels only
* the offset at the operating point. The 125 Ohm leak limits its DC gain to
* 1000, which leaves 0.01 mV of error at a peak. With a higher gain the
* operating point at a peak stalls on a singular matrix, or lands on a railed
* solution, once the outputs rail during gmin stepping.
.subckt source_drive outp outn inp inn sig target
bservo  0     servo  i = 8*(v(outp) - v(outn) - v(target))
cservo  servo 0      1
rservo  servo 0      125
bsp     inps  0      v = 0.6 + 0.5*(v(sig) + v(servo))
bsn     inns  0      v = 0.6 - 0.5*(v(sig) + v(servo))
rsp     inps  inp    500
rsn     inns  inn    500
.ends source_drive

* SOURCE AND SERVO, HELD IN A TRANSIENT
* source_drive with the servo's input scaled by hold. The servo takes out the
* offset at the operating point with hold at 1 and keeps that value once hold
* falls to 0. A servo that still runs is moved by the integral of the output,
* which shifts the mean output of a short sine run by about 0.06 mV.
.subckt source_drive_held outp outn inp inn sig target hold
bservo  0     servo  i = 8*v(hold)*(v(outp) - v(outn) - v(target))
cservo  servo 0      1
rservo  servo 0      125
bsp     inps  0      v = 0.6 + 0.5*(v(sig) + v(servo))
bsn     inns  0      v = 0.6 - 0.5*(v(sig) + v(servo))
rsp     inps  inp    500
rsn     inns  inn    500
.ends source_drive_held
