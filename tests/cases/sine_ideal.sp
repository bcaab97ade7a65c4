ideal fully differential active-RC integrator driven by a 1 MHz cosine
* Unity gain at 2 MHz, so 0.5 Vpp differential in gives 1.0 Vpp out at 1 MHz
.param r=10k c=7.9577p gain=1e6

vref vref 0 0.9
vind vind 0 dc 0 sin(0 0.25 1meg 0 0 90)
ep inp vref vind 0 0.5
en inn vref vind 0 -0.5

rp inp sump {r}
cp sump outp {c}
eap outp vref sump vref {-gain}
rn inn sumn {r}
cn sumn outn {c}
ean outn vref sumn vref {-gain}

* The loop has no DC path, so the transient starts from the reference with the capacitors empty
.ic v(outp)=0.9 v(outn)=0.9 v(sump)=0.9 v(sumn)=0.9

.control
set num_threads=1
tran 1n 4u 0 1n uic
linearize outp outn vref vind
set wr_singlescale
set wr_vecnames
wrdata sine.dat outp outn vref vind
.endc
.end
