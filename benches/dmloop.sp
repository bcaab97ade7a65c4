Differential loop gain: Tian double injection at the OTA inputs, in antiphase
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

* THE IP, WITH THE DIFFERENTIAL LOOP BROKEN AT THE OTA GATES
xbias   vdd    0      iref   vbp    vbpc   vbnc   vbn    vmc    cmb    ena    lp     bias
xcore   vdd    0      vipg   ving   outp   outn   vcmref cmb    cmb    vbp vbpc vbnc vbn vmc ota_core
xrc     inp    inn    vip    vin    outp   outn   vdd    0      ena    lp     rcnet
xtianp  vip    vipg   tian_probe
xtiann  vin    ving   tian_probe
xload   outp   outn   vrs    0      next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xtianp.a) v(xtianp.b) v.xtianp.vdrv#branch v.xtianp.vload#branch v(xtiann.a) v(xtiann.b) v.xtiann.vdrv#branch v.xtiann.vload#branch
alter @v.xtiann.vinj[acphase] = 180
alter @i.xtiann.iinj[acphase] = 180

* BALANCED AND BOTH PEAKS
set labels = ( bal hi lo )
let index = 1
foreach target 0 0.5 -0.5
  set label = $labels[$&index]
  let index = index + 1
  alter vtarget dc = $target
  op
  echo "operating point $label"
  print v(outp) v(outn)
  alter @v.xtianp.vinj[acmag] = 1
  alter @v.xtiann.vinj[acmag] = 1
  alter @i.xtianp.iinj[acmag] = 0
  alter @i.xtiann.iinj[acmag] = 0
  ac dec 20 1k 10g
  set tian_run = $curplot
  alter @v.xtianp.vinj[acmag] = 0
  alter @v.xtiann.vinj[acmag] = 0
  alter @i.xtianp.iinj[acmag] = 1
  alter @i.xtiann.iinj[acmag] = 1
  ac dec 20 1k 10g
  let vdrv1 = {$tian_run}.v(xtianp.a) - {$tian_run}.v(xtiann.a)
  let vload1 = {$tian_run}.v(xtianp.b) - {$tian_run}.v(xtiann.b)
  let idrv1 = {$tian_run}.i(v.xtianp.vdrv) - {$tian_run}.i(v.xtiann.vdrv)
  let iload1 = {$tian_run}.i(v.xtianp.vload) - {$tian_run}.i(v.xtiann.vload)
  let vdrv2 = v(xtianp.a) - v(xtiann.a)
  let vload2 = v(xtianp.b) - v(xtiann.b)
  let idrv2 = i(v.xtianp.vdrv) - i(v.xtiann.vdrv)
  let iload2 = i(v.xtianp.vload) - i(v.xtiann.vload)
  wrdata loop_{$label}.dat vdrv1 vload1 idrv1 iload1 vdrv2 vload2 idrv2 iload2
end
.endc
.end
