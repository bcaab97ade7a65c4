Integrator sine: cosine at fin (1 MHz, 500 kHz in lp), 1.0 Vpp differential out
.include cells/integrator.sp
.include benches/lib/fixture.sp

.param vdd=1.8
.param lp=0
.param vpp=1.0
.param fin=1e6
.csparam vpp={vpp}
.csparam fin={fin}

* SUPPLY AND REFERENCES
vdd     vdd    0      {vdd}
vena    ena    0      {vdd}
vlp     lp     0      {lp*vdd}
vcmr    vrs    0      0.6
rcmr    vrs    vcmref 100
xiref   vdd    iref   iref_mirror
vtarget target 0      0

* INPUT
* The cosine is zero at the operating point and switched on at t = 0 with a
* 1 ns edge. Its amplitude is set from an AC run at fin and its phase from
* the slow pole. Times below are in periods T = 1/fin. The pulse of T/20 at
* 2.5 T takes the amplitude that the run sets when it stops there. The servo takes out the offset at the operating
* point and is held from 1 ns on.
vamp    amp    0      0.25
vphase  phase  0      0
vsigac  sigac  0      dc 0 ac 1
vstep   step   0      0
vgate   gate   0      pwl(0 0 {2.5/fin} 0 {2.5/fin+1n} 1 {2.55/fin} 1 {2.55/fin+1n} 0)
bsig    sig    sigac  v = v(amp)*cos({2*pi*fin}*time + v(phase))*min(time/1n, 1) + v(step)*v(gate)
vhold   hold   0      pwl(0 1 1n 0)
xdrive  outp   outn   inp    inn    sig    target hold   source_drive_held

xdut    vdd    0      inp    inn    outp   outn   vcmref iref   ena    lp     integrator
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

* AMPLITUDE
* vpp is the differential output.
set fin_hz = $&fin
ac lin 1 $fin_hz $fin_hz
let gain = (v(outp) - v(outn))/v(sigac)
let amp_in_v = vpp/2/mag(gain)
print amp_in_v
alter vamp dc = $&amp_in_v

* SLOW POLE
* Below 100 kHz, 1/gain is -(1 + j w tau)/A plus the servo's j 8/w. The
* servo is held in the transient, so the points at 10 and 20 kHz are combined
* to cancel its term. ngspice gives one point for ac lin 2, hence three.
ac lin 3 10k 20k
let inverse = 1/((v(outp) - v(outn))/v(sigac))
let w = 2*pi*real(frequency)
let inverse_dc = real(inverse[0])
let slope = (imag(inverse[0])*w[0] - imag(inverse[2])*w[2])/(w[2]^2 - w[0]^2)
let slow_tau_us = -slope/inverse_dc*1e6
print slow_tau_us
if slow_tau_us le 0
  echo "sine: the slow pole is not in the left half-plane"
  quit 1
end
set tau_us = $&slow_tau_us
set inverse_dc = $&inverse_dc

* PHASE
* The switched cosine leaves the slow pole (tau 4 to 11 us over the corners)
* at rest only when its Laplace transform is zero at the pole, that is when
* tan(phase) = -1/(w tau) - w edge/2, with the 1 ns edge counted. A start on
* the output's zero crossing would leave about 10 mV on the slow pole at tt.
let phase_in = atan(-1/(2*pi*fin*slow_tau_us*1e-6) - 2*pi*fin*1e-9/2)
alter vphase dc = $&phase_in

* TRANSIENT
* The signal still shifts the differential level by a fraction of a
* millivolt, which the slow pole would take tens of microseconds to reach.
* The run stops at 0.5, 1.5 and 2.5 T. The mean differential outputs of the
* two periods between (m1, m2) give the distance left at 2.5 T,
* D = (m2 - m1) r^2 (T/tau)/(1 - r)^2 with r = exp(-T/tau), and the pulse
* moves the output by D, as its area times A/tau. The last two periods
* (2.7 to 4.7 T) are measured, at a thousand steps a period.
let at_first = 0.5/fin
let at_middle = 1.5/fin
let at_last = 2.5/fin
let at_stop = 4.7/fin
let at_step = 1/(1000*fin)
set t_first = $&at_first
set t_middle = $&at_middle
set t_last = $&at_last
set t_stop = $&at_stop
set t_step = $&at_step
stop when time = $t_first
stop when time = $t_middle
stop when time = $t_last
tran $t_step $t_stop 0 $t_step
let area = integ(v(outp) - v(outn))
let area_first = area[length(area) - 1]
resume
let area = integ(v(outp) - v(outn))
let area_middle = area[length(area) - 1]
resume
let area = integ(v(outp) - v(outn))
let area_last = area[length(area) - 1]
let period_us = 1e6/fin
let ratio = exp(-period_us/$tau_us)
let slow_step_mv = (area_last - 2*area_middle + area_first)*fin*ratio^2*period_us/($tau_us*(1 - ratio)^2)*1e3
print slow_step_mv
let step_v = slow_step_mv*1e-3*$tau_us*1e-6*($inverse_dc)/(0.05/fin)
alter vstep dc = $&step_v
resume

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
