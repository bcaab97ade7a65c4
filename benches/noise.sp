OTA noise: bias and core closed by Cf with an equal input capacitor
.include benches/lib/fixture.sp

.param vdd=1.8
.param lp=0
.param fnoise=1e6
.csparam fnoise={fnoise}

vdd     vdd    0      {vdd}
vena    ena    0      {vdd}
vlp     lp     0      {lp*vdd}
vcmr    vrs    0      0.6
rcmr    vrs    vcmref 100
xiref   vdd    iref   iref_mirror

* SOURCE AND FEEDBACK
* Rin is left out, so the noise at the gates is the OTA's own.
* The 100 MOhm bias resistors are noiseless: they only set the gate DC level.
vsrcp   srcp   0      0.6
vsrcn   srcn   0      0.6
xcinp1  srcp   vip    sky130_fd_pr__cap_mim_m3_1 w=21.39 l=21.39
xcinp2  srcp   vip    sky130_fd_pr__cap_mim_m3_1 w=21.39 l=21.39
xcinn1  srcn   vin    sky130_fd_pr__cap_mim_m3_1 w=21.39 l=21.39
xcinn2  srcn   vin    sky130_fd_pr__cap_mim_m3_1 w=21.39 l=21.39
xcfp1   vip    outp   sky130_fd_pr__cap_mim_m3_1 w=21.39 l=21.39
xcfp2   vip    outp   sky130_fd_pr__cap_mim_m3_1 w=21.39 l=21.39
xcfn1   vin    outn   sky130_fd_pr__cap_mim_m3_1 w=21.39 l=21.39
xcfn2   vin    outn   sky130_fd_pr__cap_mim_m3_1 w=21.39 l=21.39
rbiasp  vip    vrs    100meg noisy=0
rbiasn  vin    vrs    100meg noisy=0

* GATE REFERENCE
* .noise drives only its named source, at unit magnitude, so one 0 V source
* feeds the two series sources at +0.5 and -0.5: the noise is referred to 1 V
* across the pair's gates.
vgate   gate   0      dc 0 ac 1
egatep  vip    gp     gate   0      0.5
egaten  vin    gn     gate   0      -0.5

xbias   vdd    0      iref   vbp    vbpc   vbnc   vbn    vmc    cmb    ena    lp     bias
xcore   vdd    0      gp     gn     outp   outn   vcmref cmb    cmb    vbp vbpc vbnc vbn vmc ota_core
clp     outp   0      2p
cln     outn   0      2p

.control
set num_threads=1
set fnoise_hz = $&fnoise
noise v(outp, outn) vgate lin 1 $fnoise_hz $fnoise_hz
setplot noise1
let vn_nv = inoise_spectrum*1e9
print vn_nv
.endc
.end
