Integrator sine: 1 MHz cosine, 1.0 Vpp differential out
.include cells/integrator.sp
.include benches/lib/fixture.sp

.param vdd=1.8
.param vpp=1.0
.csparam vpp={vpp}

* SUPPLY AND REFERENCES
vdd     vdd    0      {vdd}
vcmr    vrs    0      0.6
rcmr    vrs    vcmref 100
xiref   vdd    iref   iref_mirror
vtarget target 0      0

* INPUT
* The cosine is zero at the operating point and switched on at t = 0 with a
* 1 ns edge. Its amplitude and phase are set from an AC run at 1 MHz.
vamp    amp    0      0.25
vphase  phase  0      0
vsigac  sigac  0      dc 0 ac 1
bsig    sig    sigac  v = v(amp)*cos(2*pi*1e6*time + v(phase))*min(time/1n, 1)
xdrive  outp   outn   inp    inn    sig    target source_drive

xdut    vdd    0      inp    inn    outp   outn   vcmref iref integrator
xload   outp   outn   vrs    0      next_stage

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(xdrive.inps) v(xdrive.inns) v(xdrive.servo) v(vrs) v(iref) v(sigac) i(vcmr)

* OPERATING POINT
* The reference source sits behind 100 Ohm, so the current it delivers is
* read from its branch and not from the voltage it holds.
op
let servo_t0_mv = v(xdrive.servo)*1000
let iref_headroom_v = v(vdd) - v(iref)
let vcmref_na = abs(i(vcmr))*1e9
print servo_t0_mv iref_headroom_v vcmref_na

* AMPLITUDE AND PHASE
* The output must start at its zero crossing, so the source phase is 90
* degrees less the integrator's phase. vpp is the differential output.
ac lin 1 1meg 1meg
let gain = (v(outp) - v(outn))/v(sigac)
let amp_in_v = vpp/2/mag(gain)
let phase_in = pi/2 - ph(gain)
print amp_in_v
alter vamp dc = $&amp_in_v
alter vphase dc = $&phase_in

* TRANSIENT
* The signal shifts the differential DC level a little, and the lossy
* integrator (DC gain about 55 into the next stage) settles to it with about
* 5 us, so the last two of thirty periods are measured.
tran 1n 30u 0 1n
linearize v(outp) v(outn) v(vrs) v(xdrive.inps) v(xdrive.inns)
let outp = v(outp)
let outn = v(outn)
let vref = v(vrs)
let vind = v(xdrive.inps) - v(xdrive.inns)
set wr_singlescale
set wr_vecnames
wrdata sine.dat outp outn vref vind
.endc
.end
