OTA small-signal admittances at balance
.include benches/lib/fixture.sp

.param vdd=1.8
.param lp=0

vdd     vdd    0      {vdd}
vena    ena    0      {vdd}
vlp     lp     0      {lp*vdd}
vcmr    vrs    0      0.6
rcmr    vrs    vcmref 100
xiref   vdd    iref   iref_mirror

* PORTS
* The gates are driven in antiphase about the reference, and the outputs are
* held together by a 0 V source, so the common mode stays with its own loop.
vgp     vip    vrs    dc 0 ac 0.5
vgn     vin    vrs    dc 0 ac 0.5 180
vout    outp   outn   dc 0 ac 0

xbias   vdd    0      iref   vbp    vbpc   vbnc   vbn    vmc    cmb    ena    lp     bias
xcore   vdd    0      vip    vin    outp   outn   vcmref cmb    cmb    vbp vbpc vbnc vbn vmc ota_core

* DRAIN INJECTION
* Antiphase current into the folding nodes, as the pair's drains would give:
* the gate run over this one is the pair's gm, for the input-shorted noise.
iinjp   0      xcore.foldp dc 0 ac 0
iinjn   0      xcore.foldn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vgp) i(vout)

* GATE DRIVE, OUTPUTS SHORTED
ac dec 10 10k 100meg
let igate = i(vgp)
let iout = i(vout)
wrdata core_gate.dat igate iout

* OUTPUT DRIVE, GATES HELD
alter vgp ac = 0
alter vgn ac = 0
alter vout ac = 1
ac dec 10 10k 100meg
let iout = i(vout)
wrdata core_out.dat iout

* FOLDING NODES DRIVEN, GATES HELD, OUTPUTS SHORTED
alter vout ac = 0
alter iinjp acmag = 0.5
alter iinjn acmag = 0.5
alter iinjn acphase = 180
ac dec 10 10k 100meg
let iout = i(vout)
wrdata core_fold.dat iout
.endc
.end
