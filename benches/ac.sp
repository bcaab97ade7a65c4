Integrator AC: closed-loop transfer of the whole IP
.include cells/integrator.sp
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
vsig    sig    0      dc 0 ac 1
xdrive  outp   outn   inp    inn    sig    target source_drive

xdut    vdd    0      inp    inn    outp   outn   vcmref iref   ena    lp     integrator
xload   outp   outn   vrs    0      next_stage

.control
set num_threads=1
save v(outp) v(outn) v(sig)
ac dec 100 100k 100meg
let gain_db = db((v(outp) - v(outn))/v(sig))
meas ac ugf_hz when gain_db=0 fall=1
let ugf_mhz = ugf_hz/1e6
print ugf_mhz
.endc
.end
