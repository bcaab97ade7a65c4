Integrator lp toggle: the band changes at 1 us with the IP running at zero input
.include cells/integrator.sp
.include benches/lib/fixture.sp

.param vdd=1.8
.param lp=0

* The band starts at lp and goes to the other one. The servo holds the
* offset taken at the operating point, so both bands settle near zero
* differential.
vdd     vdd    0      {vdd}
vena    ena    0      {vdd}
vlp     lp     0      pwl(0 {lp*vdd} 1u {lp*vdd} 1.01u {(1-lp)*vdd})
vcmr    vrs    0      0.6
rcmr    vrs    vcmref 100
xiref   vdd    iref   iref_mirror
vtarget target 0      0
vsig    sig    0      0
vhold   hold   0      pwl(0 1 1n 0)
xdrive  outp   outn   inp    inn    sig    target hold   source_drive_held

xdut    vdd    0      inp    inn    outp   outn   vcmref iref   ena    lp     integrator
xload   outp   outn   vrs    0      next_stage

.control
set num_threads=1
save v(outp) v(outn) v(vrs)
tran 2n 20u 0 2n

* SETTLING
* The last time out of the 5 mV band from the toggle, with the final
* differential level the mean over the last microsecond.
let cm_err = abs((v(outp) + v(outn))/2 - v(vrs))
let vdm = v(outp) - v(outn)
meas tran dm_final avg vdm from=19u to=20u
let dm_err = abs(vdm - dm_final)
let last = length(time) - 1
if cm_err[last] < 0.005 and dm_err[last] < 0.005
  let cm_us = max((vecmax(time*(cm_err ge 0.005)) - 1u)*1e6, 0)
  let dm_us = max((vecmax(time*(dm_err ge 0.005)) - 1u)*1e6, 0)
  let toggle_us = max(cm_us, dm_us)
  meas tran cm_peak_v max cm_err from=1u to=20u
  meas tran dm_peak_v max dm_err from=1u to=20u
  let cm_peak_mv = cm_peak_v*1000
  let dm_peak_mv = dm_peak_v*1000
  print toggle_us cm_us dm_us cm_peak_mv dm_peak_mv
else
  echo "toggle: the outputs are still out of their 5 mV band at 20 us"
end
.endc
.end
