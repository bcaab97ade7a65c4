Closed-loop steps: series steps at the common-mode and differential loop breaks
.include benches/lib/fixture.sp

.param vdd=1.8
.param lp=0

vdd     vdd    0      {vdd}
vena    ena    0      {vdd}
vlp     lp     0      {lp*vdd}
vcmr    vrs    0      0.6
rcmr    vrs    vcmref 100
xiref   vdd    iref   iref_mirror
vtarget target 0      0
vsig    sig    0      0
xdrive  outp   outn   inp    inn    sig    target source_drive

* THE IP, WITH SERIES STEPS AT THE LOOP BREAKS
* 2 mV between cmb and cmg, and 1 mV in antiphase between Rin and the OTA
* gates, both small enough to keep every device in its operating region.
xbias   vdd    0      iref   vbp    vbpc   vbnc   vbn    vmc    cmg    ena    lp     bias
xcore   vdd    0      vipg   ving   outp   outn   vcmref cmb    cmg    vbp vbpc vbnc vbn vmc ota_core
xrc     inp    inn    vip    vin    outp   outn   vdd    0      ena    lp     rcnet
vstepcm cmg    cmb    dc 0 pulse(0 2m 100n 0.2n 0.2n 1)
vstepp  vipg   vip    dc 0 pulse(0 0.5m 100n 0.2n 0.2n 1)
vstepn  ving   vin    dc 0 pulse(0 -0.5m 100n 0.2n 0.2n 1)
xload   outp   outn   vrs    0      next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmb) v(vip) v(vin)

* DIFFERENTIAL STEP
* The differential loop crosses over near 60 MHz and settles within 30 ns,
* so it gets a fine step over a short run.
tran 0.05n 130n 0 0.05n
linearize v(vip) v(vin)
let resp = v(vip) - v(vin)
wrdata step_dm.dat resp

* COMMON-MODE STEP
* The common-mode loop crosses over near 3 MHz, so a 0.5 ns step over the
* full microsecond resolves it, at a tenth of the points.
tran 0.5n 1.1u 0 0.5n
linearize v(cmb)
let resp = v(cmb)
wrdata step_cm.dat resp
.endc
.end
