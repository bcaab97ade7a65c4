* Integrator input resistors and feedback capacitors
.subckt rcnet inp inn vip vin outp outn vss

* INPUT RESISTORS, 40 KOHM
xrinp  inp  vip  vss      sky130_fd_pr__res_high_po_1p41 l=172.51
xrinn  inn  vin  vss      sky130_fd_pr__res_high_po_1p41 l=172.51

* FEEDBACK CAPACITORS, 1.88 PF
* Sized for 2.0 MHz at tt with the 500 Ohm source and the OTA's finite gain,
* as two units a side because the MIM generator draws at most 30 x 30 um.
* Top plate on the virtual ground, the bottom plate's parasitic on the output.
xcfp1  vip  outp  sky130_fd_pr__cap_mim_m3_1 w=21.57 l=21.57
xcfp2  vip  outp  sky130_fd_pr__cap_mim_m3_1 w=21.57 l=21.57
xcfn1  vin  outn  sky130_fd_pr__cap_mim_m3_1 w=21.57 l=21.57
xcfn2  vin  outn  sky130_fd_pr__cap_mim_m3_1 w=21.57 l=21.57
.ends rcnet
