* First integrator of the continuous-time modulator
.subckt integrator vdd vss inp inn outp outn vcmref iref ena lp
xbias  vdd vss iref vbp vbpc vbnc vbn vmc cmb ena lp bias
xcore  vdd vss vip vin outp outn vcmref cmb cmb vbp vbpc vbnc vbn vmc ota_core
xrc    inp inn vip vin outp outn vdd vss ena lp rcnet
.ends integrator
