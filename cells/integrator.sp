* First integrator of the continuous-time modulator
.subckt integrator vdd vss inp inn outp outn vcmref iref ena lp
xbias  vdd vss iref vbp vbpc vbnc vbn vmc cmb ena lp bias
xcore  vdd vss vip vin outp outn vcmref cmb cmb vbp vbpc vbnc vbn vmc ota_core
xrc    inp inn vip vin outp outn vdd vss ena lp rcnet

* WIRE ESTIMATES
* Nets between the blocks, about 100 um of metal each, until the whole
* integrator is drawn and extracted. cmb is the common-mode loop's high
* impedance node, so its route to the follower in bias matters most.
cwcmb  cmb  vss  50f
cwvmc  vmc  vss  50f
cwvip  vip  vss  30f
cwvin  vin  vss  30f
cwoutp outp vss  30f
cwoutn outn vss  30f
.ends integrator
