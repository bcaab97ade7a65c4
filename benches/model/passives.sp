Integrator passives and the bench's source and load, one side at a time
.include benches/lib/fixture.sp

.param vdd=1.8
.param lp=0

vdd     vdd    0      {vdd}
vena    ena    0      {vdd}
vlp     lp     0      {lp*vdd}

* RCNET
* Rin from inp to the held virtual ground, Cf from outp to it.
vin     inp    0      dc 0.7 ac 0
vvg     vip    0      dc 0.6 ac 0
vop     outp   0      dc 0.6 ac 1
vinn    inn    0      0.6
vvgn    vin    0      0.6
vopn    outn   0      0.6
xrc     inp    inn    vip    vin    outp   outn   vdd    0      ena    lp     rcnet

* NEXT STAGE
* Driven in antiphase, so its middle node stays at its virtual ground.
vnxp    nxp    0      dc 0.7 ac 0.5
vnxn    nxn    0      dc 0.5 ac 0.5 180
vnxref  nxref  0      0.6
xload   nxp    nxn    nxref  0      next_stage

* SOURCE
vsig    sig    0      0.1
vtgt    target 0      0
vsp     sp     0      0.6
vsn     sn     0      0.6
xsrc    0      0      sp     sn     sig    target source_drive

.control
set num_threads=1
op
let rin_ohm = 0.1/abs(i(vvg))
let rload_ohm = 0.1/abs(i(vnxp))
let rsource_ohm = 0.05/abs(i(vsp))
print rin_ohm rload_ohm rsource_ohm

* CF, THEN THE VIRTUAL GROUND'S OWN CAPACITANCE
ac lin 1 1meg 1meg
let cf_pf = abs(imag(i(vvg)))/(2*pi*1e6)*1e12
let cload_pf = abs(imag(i(vnxp)/0.5))/(2*pi*1e6)*1e12
print cf_pf cload_pf
alter vop ac = 0
alter vvg ac = 1
ac lin 1 1meg 1meg
let cnode_pf = abs(imag(i(vvg)))/(2*pi*1e6)*1e12
print cnode_pf
.endc
.end
