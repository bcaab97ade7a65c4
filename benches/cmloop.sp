Common-mode loop gain: Tian double injection between cmb and cmg
.include benches/lib/fixture.sp
.include benches/lib/tian_probe.sp

.param vdd=1.8
.param lp=0

vdd     vdd    0      {vdd}
vena    ena    0      {vdd}
vlp     lp     0      {lp*vdd}
vcmr    vrs    0      0.6
rcmr    vrs    vcmref 100
xiref   vdd    iref   iref_mirror
vtarget target 0      0
vsig    sig    0      0
xdrive  outp   outn   inp    inn    sig    target source_drive

* THE IP, WITH THE COMMON-MODE LOOP BROKEN
xbias   vdd    0      iref   vbp    vbpc   vbnc   vbn    vmc    cmg    ena    lp     bias
xcore   vdd    0      vip    vin    outp   outn   vcmref cmb    cmg    vbp vbpc vbnc vbn vmc ota_core
xrc     inp    inn    vip    vin    outp   outn   vdd    0      ena    lp     rcnet
xtian   cmb    cmg    tian_probe
xload   outp   outn   vrs    0      next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xtian.a) v(xtian.b) v.xtian.vdrv#branch v.xtian.vload#branch

* BALANCED AND BOTH PEAKS
* The servo holds the differential output at 0 and at +/-0.5 V, so each
* output reaches 0.35 and 0.85 V at a peak.
set labels = ( bal hi lo )
let index = 1
foreach target 0 0.5 -0.5
  set label = $labels[$&index]
  let index = index + 1
  alter vtarget dc = $target
  op
  echo "operating point $label"
  print v(outp) v(outn)
  alter @v.xtian.vinj[acmag] = 1
  alter @i.xtian.iinj[acmag] = 0
  ac dec 20 1 10g
  set tian_run = $curplot
  alter @v.xtian.vinj[acmag] = 0
  alter @i.xtian.iinj[acmag] = 1
  ac dec 20 1 10g
  let vdrv1 = {$tian_run}.v(xtian.a)
  let vload1 = {$tian_run}.v(xtian.b)
  let idrv1 = {$tian_run}.i(v.xtian.vdrv)
  let iload1 = {$tian_run}.i(v.xtian.vload)
  let vdrv2 = v(xtian.a)
  let vload2 = v(xtian.b)
  let idrv2 = i(v.xtian.vdrv)
  let iload2 = i(v.xtian.vload)
  wrdata loop_{$label}.dat vdrv1 vload1 idrv1 iload1 vdrv2 vload2 idrv2 iload2
end
.endc
.end
