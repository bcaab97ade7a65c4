Integrator wake-up: from the off state's operating point, ena rises at 0.1 us
.include cells/integrator.sp
.include benches/lib/fixture.sp

.param vdd=1.8
.param lp=0

vdd     vdd    0      {vdd}
vddr    vddr   0      {vdd}
vena    ena    0      pwl(0 0 0.1u 0 0.11u {vdd})
vlp     lp     0      {lp*vdd}
vcmr    vrs    0      0.6
rcmr    vrs    vcmref 100
xiref   vddr   iref   iref_mirror
vtarget target 0      0
vsig    sig    0      0
xdrive  outp   outn   inp    inn    sig    target source_drive

xdut    vdd    0      inp    inn    outp   outn   vcmref iref   ena    lp     integrator
xload   outp   outn   vrs    0      next_stage

.control
set num_threads=1
save v(outp) v(outn) v(vrs) v(xdut.vbp) v(xdut.vmc)
tran 2n 20u 0 2n

* SETTLING
* Each time is the last one out of its band, from the ena edge. The final
* values are the means over the last microsecond, and a line still out of
* its band there prints nothing.
let cm_err = abs((v(outp) + v(outn))/2 - v(vrs))
let vdm = v(outp) - v(outn)
meas tran dm_final avg vdm from=19u to=20u
meas tran vbp_final avg v(xdut.vbp) from=19u to=20u
meas tran vmc_final avg v(xdut.vmc) from=19u to=20u
let dm_err = abs(vdm - dm_final)
let vbp_err = abs(v(xdut.vbp) - vbp_final)
let vmc_err = abs(v(xdut.vmc) - vmc_final)
let last = length(time) - 1
if cm_err[last] < 0.005 and dm_err[last] < 0.005 and vbp_err[last] < 0.005 and vmc_err[last] < 0.005
  let cm_us = (vecmax(time*(cm_err ge 0.005)) - 0.1u)*1e6
  let dm_us = max((vecmax(time*(dm_err ge 0.005)) - 0.1u)*1e6, 0)
  let wake_up_us = max(cm_us, dm_us)
  let vbp_settle_us = (vecmax(time*(vbp_err ge 0.005)) - 0.1u)*1e6
  let vmc_settle_us = (vecmax(time*(vmc_err ge 0.005)) - 0.1u)*1e6
  print wake_up_us cm_us dm_us vbp_settle_us vmc_settle_us
else
  echo "wakeup: a line is still out of its 5 mV band at 20 us"
end
.endc
.end
