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

* OUTPUT DRIVE AT SWING
* vout holds the outputs at each differential level and drives them there.
* The output capacitance grows toward the peaks, and the model takes its
* charge against the swing from these runs. The loop counts with a string,
* because a vector made before it drops out of sight at the next analysis.
alter iinjp acmag = 0
alter iinjn acmag = 0
alter vout ac = 1
set levels = ( -0.6 -0.45 -0.3 -0.15 0 0.15 0.3 0.45 0.6 )
foreach label 1 2 3 4 5 6 7 8 9
  set level = $levels[$label]
  alter vout dc = $level
  ac dec 5 100k 10meg
  let iout = i(vout)
  let level_v = $level + 0*real(iout)
  wrdata core_swing_{$label}.dat level_v iout
end
.endc
.end
