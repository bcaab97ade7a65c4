* First integrator of the continuous-time modulator
.subckt integrator vdd vss inp inn outp outn vcmref iref
xbias  vdd vss iref vbp vbpc vbnc vbn vmc cmb bias
xcore  vdd vss vip vin outp outn vcmref cmb cmb vbp vbpc vbnc vbn vmc ota_core
xrc    inp inn vip vin outp outn vss rcnet
.ends integrator
