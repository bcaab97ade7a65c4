OTA transfer: differential output against gate voltage, into two loads
.include benches/lib/fixture.sp

.param vdd=1.8
.param lp=0

vdd     vdd    0      {vdd}
vena    ena    0      {vdd}
vlp     lp     0      {lp*vdd}
vcmr    vrs    0      0.6
rcmr    vrs    vcmref 100
xiref   vdd    iref   iref_mirror

* GATE DRIVE
* A slow triangle, down, up and down again. The output capacitance makes the
* two directions lag in opposite senses, so their mean is the static transfer.
* In lp the pair's gm is about halved, and the triangle doubled.
.param span=25m
vgate   gate   0      pwl(0 0 2u 0 12u {-span*(1+lp)} 32u {span*(1+lp)} 52u {-span*(1+lp)})
egatep  vip    vrs    gate   0      0.5
egaten  vin    vrs    gate   0      -0.5

* LOAD
* Differential only, so the common-mode loop sees no load current at DC.
vsense  outp   loadp  0
rload   loadp  outn   40k

xbias   vdd    0      iref   vbp    vbpc   vbnc   vbn    vmc    cmb    ena    lp     bias
xcore   vdd    0      vip    vin    outp   outn   vcmref cmb    cmb    vbp vbpc vbnc vbn vmc ota_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-5
save v(outp) v(outn) v(vrs) v(gate) i(vsense)

* 20 AND 80 KOHM A SIDE
* The next stage's 40 kOhm lies between, and the higher load carries the
* peak current of the 1 MHz sine.
tran 20n 52u 0 20n
let vg = v(gate)
let vd = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2 - v(vrs)
wrdata transfer_40k.dat vg vd vcm

alterparam span = 15m
reset
alter rload = 160k
tran 20n 52u 0 20n
let vg = v(gate)
let vd = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2 - v(vrs)
wrdata transfer_160k.dat vg vd vcm

* OUTPUTS SHORTED
* The pair's own curve, with the output stage held at balance. The load is
* set to 1 Ohm rather than removed, so the current is read in vsense, and its
* 20 uV leaves the output conductance a share of 1e-6. The triangle is the
* 40 kOhm one, so it spans every gate voltage that the fitted transfer uses.
alterparam span = 25m
reset
alter rload = 1
tran 20n 52u 0 20n
let vg = v(gate)
let iout = i(vsense)
wrdata transfer_short.dat vg iout
.endc
.end
