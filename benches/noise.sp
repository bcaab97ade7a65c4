OTA noise: bias and core closed by Cf with an equal input capacitor
.include benches/lib/fixture.sp

.param vdd=1.8

vdd     vdd    0      {vdd}
vcmr    vrs    0      0.6
rcmr    vrs    vcmref 100
xiref   vdd    iref   iref_mirror

* SOURCE AND FEEDBACK
* Rin is left out, so the output noise over the noise gain is the OTA's own.
* The 100 MOhm bias resistors are noiseless: they only set the gate DC level.
vsrcp   srcp   0      dc 0.6 ac 1
vsrcn   srcn   0      dc 0.6
xcinp   srcp   vip    sky130_fd_pr__cap_mim_m3_1 w=30.25 l=30.25
xcinn   srcn   vin    sky130_fd_pr__cap_mim_m3_1 w=30.25 l=30.25
xcfp    vip    outp   sky130_fd_pr__cap_mim_m3_1 w=30.25 l=30.25
xcfn    vin    outn   sky130_fd_pr__cap_mim_m3_1 w=30.25 l=30.25
rbiasp  vip    vrs    100meg noisy=0
rbiasn  vin    vrs    100meg noisy=0

xbias   vdd    0      iref   vbp    vbpc   vbnc   vbn    vmc    bias
xcore   vdd    0      vip    vin    outp   outn   vcmref cmb    cmb    vbp vbpc vbnc vbn vmc ota_core
clp     outp   0      2p
cln     outn   0      2p

.control
set num_threads=1
ac lin 1 1meg 1meg
let gain = mag((v(outp) - v(outn))/v(srcp))
noise v(outp, outn) vsrcp lin 1 1meg 1meg

let vn_nv = noise1.onoise_spectrum/(1 + ac1.gain)*1e9
print vn_nv
.endc
.end
