gate referral of the noise bench on an ideal differential amplifier
* A 1 kOhm resistor in series with a gate is a known 4.07 nV/rtHz at 27 C.
.param rn=1k

vsrcp   srcp   0      0
vsrcn   srcn   0      0
cinp    srcp   vip    1.85p
cinn    srcn   vin    1.85p
cfp     vip    outp   1.85p
cfn     vin    outn   1.85p
rbiasp  vip    0      100meg noisy=0
rbiasn  vin    0      100meg noisy=0

* GATE REFERENCE, AS IN THE NOISE BENCH
vgate   gate   0      dc 0 ac 1
egatep  vip    gp     gate   0      0.5
egaten  vin    gn     gate   0      -0.5

* AMPLIFIER WITH ITS GATE CAPACITANCE
rgatep  gp     gip    {rn}
rgaten  gn     gin    {rn} noisy=0
cggp    gip    0      0.43p
cggn    gin    0      0.43p
eoutp   outp   0      gip    gin    -5000
eoutn   outn   0      gip    gin    5000
clp     outp   0      2p
cln     outn   0      2p

.control
set num_threads=1
noise v(outp, outn) vgate lin 1 1meg 1meg
setplot noise1
let vn_nv = inoise_spectrum*1e9
print vn_nv
.endc
.end
