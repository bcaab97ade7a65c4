* Integrator input resistors and feedback capacitors
.subckt rcnet inp inn vip vin outp outn vss

* INPUT RESISTORS, 40 KOHM
xrinp  inp  vip  vss      sky130_fd_pr__res_high_po w=1 l=122
xrinn  inn  vin  vss      sky130_fd_pr__res_high_po w=1 l=122

* FEEDBACK CAPACITORS, 1.85 PF
* Sized for 2.0 MHz at tt with the 500 Ohm source and the OTA's finite gain.
* Top plate on the virtual ground, the bottom plate's parasitic on the output.
xcfp   vip  outp  sky130_fd_pr__cap_mim_m3_1 w=30.25 l=30.25
xcfn   vin  outn  sky130_fd_pr__cap_mim_m3_1 w=30.25 l=30.25
.ends rcnet
