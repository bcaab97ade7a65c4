Integrator off state: ena falls at 0.5 us, currents and outputs read from 15 to 20 us
.include cells/integrator.sp
.include benches/lib/fixture.sp

.param vdd=1.8
.param lp=0

* SUPPLIES
* The reference mirror has a supply of its own, so i(vdd) is the IP's alone.
vdd     vdd    0      {vdd}
vddr    vddr   0      {vdd}
vena    ena    0      pwl(0 {vdd} 0.5u {vdd} 0.51u 0)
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
save v(outp) v(outn) v(iref) i(vdd) i(vddr)
tran 5n 20u 0 5n

meas tran idd_a avg i(vdd) from=15u to=20u
meas tran iref_supply_a avg i(vddr) from=15u to=20u
meas tran outp_v avg v(outp) from=15u to=20u
meas tran outn_v avg v(outn) from=15u to=20u
meas tran iref_pin_v avg v(iref) from=15u to=20u
let idd_off_ua = -idd_a*1e6
let iref_supply_ua = -iref_supply_a*1e6
let out_off_mv = max(abs(outp_v), abs(outn_v))*1000
let iref_pin_mv = iref_pin_v*1000
print idd_off_ua iref_supply_ua out_off_mv iref_pin_mv
.endc
.end
