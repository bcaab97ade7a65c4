Common-mode conversion at swing: the closed integrator held at a differential level, AC on the source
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

* THE IP, AS IN THE SINE BENCH
* The common-mode loop is closed (cmb joined to cmg) and loaded as in the
* sine bench, by Rin, Cf, the source and the next stage.
xbias   vdd    0      iref   vbp    vbpc   vbnc   vbn    vmc    cmb    ena    lp     bias
xcore   vdd    0      vip    vin    outp   outn   vcmref cmb    cmb    vbp vbpc vbnc vbn vmc ota_core
xrc     inp    inn    vip    vin    outp   outn   vdd    0      ena    lp     rcnet
xload   outp   outn   vrs    0      next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vrs)

* DIFFERENTIAL LEVELS
* The servo holds the differential output at each level (op), and the
* source's AC moves it about that level. The output common mode that follows,
* over the differential output, is the conversion at that level and
* frequency, common-mode loop included: its real part the slope of the static
* curve, its imaginary part the DDA source nodes' charge, which the level
* steers between the pairs' devices (design notes, failure 23). The model
* integrates it over the level at each harmonic of the sine. The servo's own
* gain is below 1e-4 above 100 kHz. The levels reach past the sine's 0.5 V
* peak, and the sweep to the eighth harmonic of 1 MHz.
set levels = ( -0.6 -0.45 -0.3 -0.15 0 0.15 0.3 0.45 0.6 )
set labels = ( 1 2 3 4 5 6 7 8 9 )
let index = 1
foreach level $levels
  set label = $labels[$&index]
  alter vtarget dc = $level
  op
  let vd_op = v(outp) - v(outn)
  let vcm_op = (v(outp) + v(outn))/2 - v(vrs)
  print vd_op vcm_op
  set level_op = $&vd_op
  set common_op = $&vcm_op
  ac dec 10 100k 10meg
  let vd = v(outp) - v(outn)
  let ratio = ((v(outp) + v(outn))/2 - v(vrs))/vd
  let level_v = $level_op + 0*real(vd)
  let common_v = $common_op + 0*real(vd)
  wrdata cm_swing_{$label}.dat level_v common_v ratio
  let index = index + 1
end
.endc
.end
