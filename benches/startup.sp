Integrator start-up: supply ramp 0 to VDD in 1 us, iref from a mirror on its own ramped supply
.include cells/integrator.sp
.include benches/lib/fixture.sp

.param vdd=1.8
.param lp=0

* The reference mirror has a supply of its own, so i(vdd) is the IP's alone.
vdd     vdd    0      pwl(0 0 1u {vdd})
vddr    vddr   0      pwl(0 0 1u {vdd})
* Both mode pins follow the ramped supply.
vena    ena    vdd    0
elp     lp     0      vdd    0      {lp}
vcmr    vrs    0      0.6
rcmr    vrs    vcmref 100
xiref   vddr   iref   iref_mirror
vtarget target 0      0
vsig    sig    0      0
xdrive  outp   outn   inp    inn    sig    target source_drive

xdut    vdd    0      inp    inn    outp   outn   vcmref iref   ena    lp     integrator
xload   outp   outn   vrs    0      next_stage

* At VDD = 0 the servo's DC level is undefined, so it starts from zero.
.ic v(xdrive.servo)=0

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(vrs) i(vdd) i(vddr)
tran 2n 20u 0 2n

* SETTLING
* The last time the common-mode error crosses 5 mV, counted from the start
* of the ramp. No figure is printed where it is still out of the band at the end.
let cm_err = abs((v(outp) + v(outn))/2 - v(vrs))
let final = cm_err[length(cm_err) - 1]
if final < 0.005
  meas tran settle_s when cm_err=0.005 cross=last
  let settle_us = settle_s*1e6
  print settle_us
else
  echo "startup: output common mode still out of the 5 mV band at 20 us"
end

* SETTLED SUPPLY CURRENT
meas tran idd_a avg i(vdd) from=15u to=20u
meas tran iref_supply_a avg i(vddr) from=15u to=20u
let idd_ma = -idd_a*1000
let iref_supply_ua = -iref_supply_a*1e6
print idd_ma iref_supply_ua
.endc
.end
