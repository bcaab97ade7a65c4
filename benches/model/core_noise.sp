OTA noise spectrum: bias and core closed by Cf with an equal input capacitor
.include benches/lib/fixture.sp

.param vdd=1.8
.param lp=0

vdd     vdd    0      {vdd}
vena    ena    0      {vdd}
vlp     lp     0      {lp*vdd}
vcmr    vrs    0      0.6
rcmr    vrs    vcmref 100
xiref   vdd    iref   iref_mirror

* SOURCE AND FEEDBACK
* As in the OTA noise bench, Rin is left out. The noise is referred twice:
* to 1 V in series with the pair's gates (inoise, the noise bench's figure),
* and input-shorted, the output noise over the transfer of a current into the
* folding nodes (noise_fold.dat), which the model divides by the pair's gm as
* noise_groups does. The 100 MOhm bias resistors are noiseless.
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

vgate   gate   0      dc 0 ac 1
egatep  vip    gp     gate   0      0.5
egaten  vin    gn     gate   0      -0.5

xbias   vdd    0      iref   vbp    vbpc   vbnc   vbn    vmc    cmb    ena    lp     bias
xcore   vdd    0      gp     gn     outp   outn   vcmref cmb    cmb    vbp vbpc vbnc vbn vmc ota_core
clp     outp   0      2p
cln     outn   0      2p

* DRAIN INJECTION
iinjp   0      xcore.foldp dc 0 ac 0
iinjn   0      xcore.foldn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp, outn) vgate dec 10 100 10meg
setplot noise1
let vn = inoise_spectrum
let von = onoise_spectrum
wrdata noise.dat vn von

* FOLDING NODES DRIVEN, +/-0.5 A
alter vgate ac = 0
alter iinjp acmag = 0.5
alter iinjn acmag = 0.5
alter iinjn acphase = 180
ac dec 10 100 10meg
let fold = v(outp) - v(outn)
wrdata noise_fold.dat fold
.endc
.end
