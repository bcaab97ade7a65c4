Core open-loop gain: differential gain of ota_core held at its operating point by DC feedback
.include cells/bias.sp
.include benches/lib/fixture.sp

.param vdd=1.8
.param lp=0

vdd     vdd    0      {vdd}
vena    ena    0      {vdd}
vlp     lp     0      {lp*vdd}
vcmr    vrs    0      0.6
rcmr    vrs    vcmref 100
xiref   vdd    iref   iref_mirror

* DC FEEDBACK AND DRIVE
* Each output returns to the gate that inverts it through 1 TOhm, so the gates
* sit at the outputs' DC level, and the 1 F coupling capacitors carry the
* antiphase drive. Both corners lie below a picohertz.
rfbp    outp   vip    1t
rfbn    outn   vin    1t
vsig    sig    0      dc 0 ac 1
esigp   sigp   0      sig    0      0.5
esign   sign   0      sig    0      -0.5
cinp    sigp   vip    1
cinn    sign   vin    1

xbias   vdd    0      iref   vbp    vbpc   vbnc   vbn    vmc    cmb    ena    lp     bias
xcore   vdd    0      vip    vin    outp   outn   vcmref cmb    cmb    vbp vbpc vbnc vbn vmc ota_core
clp     outp   0      2p
cln     outn   0      2p

.control
set num_threads=1
save v(outp) v(outn)
op
let vcm_out = (v(outp) + v(outn))/2
print vcm_out
ac dec 20 1 1g
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=10
meas ac ugf_hz when gain=0 fall=1
let ugf_mhz = ugf_hz/1e6
print gain_db ugf_mhz
.endc
.end
