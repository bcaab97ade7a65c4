Operating margins: Vds over Vdsat of every saturated device, balanced and at both peaks
.include cells/integrator.sp
.include benches/lib/fixture.sp

.param vdd=1.8
.param lp=0
.csparam lp={lp}

vdd     vdd    0      {vdd}
vena    ena    0      {vdd}
vlp     lp     0      {lp*vdd}
vcmr    vrs    0      0.6
rcmr    vrs    vcmref 100
xiref   vdd    iref   iref_mirror
vtarget target 0      0
vsig    sig    0      0
xdrive  outp   outn   inp    inn    sig    target source_drive

xdut    vdd    0      inp    inn    outp   outn   vcmref iref   ena    lp     integrator
xload   outp   outn   vrs    0      next_stage

.control
set num_threads=1

* SATURATED DEVICES
* Every MOSFET of bias, ota and cmfb but Mc (xmc) and the top device of its
* gate replica (xmcr), which are meant to sit in triode.
set devices = ( xbias.xmnb.msky130_fd_pr__nfet_01v8 xbias.xmnx.msky130_fd_pr__nfet_01v8 xbias.xmny.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xbias.xmp0.msky130_fd_pr__pfet_01v8_lvt xbias.xmpb.msky130_fd_pr__pfet_01v8_lvt xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xbias.xmpc1.msky130_fd_pr__pfet_01v8_lvt xbias.xmnc0.msky130_fd_pr__nfet_01v8 xbias.xmn0.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xbias.xmcf.msky130_fd_pr__nfet_01v8_lvt xbias.xmcd.msky130_fd_pr__nfet_01v8_lvt xbias.xmcs.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xbias.xmcm.msky130_fd_pr__pfet_01v8_lvt xbias.xmcp.msky130_fd_pr__pfet_01v8_lvt xbias.xmck.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xbias.xmcq.msky130_fd_pr__pfet_01v8_lvt xbias.xmcv.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xcore.xota.xmtail.msky130_fd_pr__pfet_01v8_lvt xcore.xota.xminp.msky130_fd_pr__pfet_01v8_lvt xcore.xota.xminn.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xcore.xota.xmsinkp.msky130_fd_pr__nfet_01v8 xcore.xota.xmsinkn.msky130_fd_pr__nfet_01v8 xcore.xota.xmcasnp.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xcore.xota.xmcasnn.msky130_fd_pr__nfet_01v8 xcore.xota.xmcaspp.msky130_fd_pr__pfet_01v8_lvt xcore.xota.xmcaspn.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xcore.xota.xmsrcp.msky130_fd_pr__pfet_01v8_lvt xcore.xota.xmsrcn.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xcore.xcmfb.xmshp.msky130_fd_pr__nfet_01v8 xcore.xcmfb.xmshn.msky130_fd_pr__nfet_01v8 xcore.xcmfb.xmshr.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xcore.xcmfb.xmta1.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xcore.xcmfb.xmta2.msky130_fd_pr__pfet_01v8_lvt xcore.xcmfb.xma1.msky130_fd_pr__pfet_01v8_lvt xcore.xcmfb.xma2.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xcore.xcmfb.xmtb1.msky130_fd_pr__pfet_01v8_lvt xcore.xcmfb.xmtb2.msky130_fd_pr__pfet_01v8_lvt xcore.xcmfb.xmb1.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xcore.xcmfb.xmb2.msky130_fd_pr__pfet_01v8_lvt xcore.xcmfb.xmsnka.msky130_fd_pr__nfet_01v8 xcore.xcmfb.xmsnkb.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xcore.xcmfb.xmcsa.msky130_fd_pr__nfet_01v8 xcore.xcmfb.xmcsb.msky130_fd_pr__nfet_01v8 xcore.xcmfb.xmmira.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xcore.xcmfb.xmmirb.msky130_fd_pr__pfet_01v8_lvt xcore.xcmfb.xm2p.msky130_fd_pr__pfet_01v8_lvt xcore.xcmfb.xm2n.msky130_fd_pr__pfet_01v8_lvt )

* LP TWINS
* The half-current twins and the replica's twins carry current only in lp.
* Their switches sit in triode like xmcr.
if lp > 0.5
  set devices = ( $devices xbias.xmp0h.msky130_fd_pr__pfet_01v8_lvt )
  set devices = ( $devices xbias.xmcvh.msky130_fd_pr__nfet_01v8 xbias.xmckh.msky130_fd_pr__nfet_01v8 )
end

* REFERENCE FEED
set feed = ( xcore.xcmfb.xmshc.msky130_fd_pr__nfet_01v8 xcore.xcmfb.xmfcna.msky130_fd_pr__nfet_01v8_lvt xcore.xcmfb.xmfcnb.msky130_fd_pr__nfet_01v8_lvt )
set feed = ( $feed xcore.xcmfb.xmfdio.msky130_fd_pr__pfet_01v8_lvt xcore.xcmfb.xmfeed.msky130_fd_pr__pfet_01v8_lvt xcore.xcmfb.xmfsrc.msky130_fd_pr__pfet_01v8_lvt )
set feed = ( $feed xcore.xcmfb.xmflev.msky130_fd_pr__pfet_01v8_lvt xcore.xcmfb.xmfrep.msky130_fd_pr__pfet_01v8_lvt xcore.xcmfb.xmfsnk.msky130_fd_pr__nfet_01v8 )
set feed = ( $feed xcore.xcmfb.xmfgsrc.msky130_fd_pr__pfet_01v8_lvt xcore.xcmfb.xmfgdio.msky130_fd_pr__nfet_01v8_lvt )
set feed = ( $feed xcore.xcmfb.xmfma.msky130_fd_pr__nfet_01v8_lvt xcore.xcmfb.xmfmb.msky130_fd_pr__nfet_01v8_lvt xcore.xcmfb.xmfmsnk.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices $feed )

* BALANCED AND BOTH PEAKS
* The servo holds the differential output at 0 and at +/-0.5 V, so each
* output reaches 0.35 and 0.85 V at a peak. Figures are printed only when
* the servo met its target at all three points, because a missed target is
* an operating point other than the one asked for. The vcmref current and
* each margin start negative, so a value that was not read counts as a miss
* too. The feed devices are every device of the reference feed.
set labels = ( bal hi lo )
let sat_all = vector(3)
let tail_all = vector(3)
let icorrp_all = vector(3)
let icorrn_all = vector(3)
let rc_all = vector(3)
let gm2_all = vector(3)
let vcmref_all = vector(3)*0 - 1
let feed_all = vector(3)
let misses = 0
let index = 0
foreach target 0 0.5 -0.5
  let position = index + 1
  set label = $labels[$&position]
  alter vtarget dc = $target
  op
  echo "operating point $label"
  print v(outp) v(outn)
  let servo_miss = abs(v(outp) - v(outn) - $target)
  if servo_miss > 1e-3
    echo "margins: the servo missed its target at $label"
    let misses = misses + 1
  end

  let worst = 10
  set worst_device = none
  foreach device $devices
    let margin = -1000
    let margin = abs(@m.xdut.{$device}[vds]) - abs(@m.xdut.{$device}[vdsat])
    if margin < -100
      echo "margins: no margin read for $device at $label"
      let misses = misses + 1
    end
    if margin < worst
      let worst = margin
      set worst_device = $device
    end
  end
  echo "least margin at $label in $worst_device"
  let sat_all[index] = worst*1000

  let worst = 10
  set worst_device = none
  foreach device $feed
    let margin = -1000
    let margin = abs(@m.xdut.{$device}[vds]) - abs(@m.xdut.{$device}[vdsat])
    if margin < worst
      let worst = margin
      set worst_device = $device
    end
  end
  echo "least feed margin at $label in $worst_device"
  let feed_all[index] = worst*1000
  let tail_all[index] = abs(@m.xdut.xcore.xota.xmtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let icorrp_all[index] = abs(@m.xdut.xcore.xcmfb.xm2p.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
  let icorrn_all[index] = abs(@m.xdut.xcore.xcmfb.xm2n.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
  let rc_all[index] = 1e-3/@m.xdut.xcore.xcmfb.xmc.msky130_fd_pr__pfet_01v8_lvt[gds]
  let gm2_all[index] = @m.xdut.xcore.xcmfb.xm2p.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
  let vcmref_all[index] = abs(i(vcmr))*1e9
  if vcmref_all[index] < 0
    echo "margins: the vcmref current was not read at $label"
    let misses = misses + 1
  end
  let index = index + 1
end

if misses > 0
  echo "margins: no figures, $&misses misses at the three targets"
else
  let itail_ua = abs(@m.xdut.xcore.xota.xmtail.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
  let isink_ua = abs(@m.xdut.xcore.xota.xmsinkp.msky130_fd_pr__nfet_01v8[id])*1e6
  let ibranch_ua = abs(@m.xdut.xcore.xota.xmcaspp.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
  let idda_ua = abs(@m.xdut.xcore.xcmfb.xmta1.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
  let ishift_ua = abs(@m.xdut.xcore.xcmfb.xmshp.msky130_fd_pr__nfet_01v8[id])*1e6
  let gm_pair_ms = @m.xdut.xcore.xota.xminp.msky130_fd_pr__pfet_01v8_lvt[gm]*1e3
  let gm_dda_us = @m.xdut.xcore.xcmfb.xma1.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
  print itail_ua isink_ua ibranch_ua idda_ua ishift_ua gm_pair_ms gm_dda_us
  let index = 0
  while index < 3
    let sat_margin_mv = sat_all[index]
    let tail_margin_v = tail_all[index]
    let icorr_ua = icorrp_all[index]
    print sat_margin_mv tail_margin_v icorr_ua
    let icorr_ua = icorrn_all[index]
    let mc_kohm = rc_all[index]
    let vcmref_na = vcmref_all[index]
    let feed_margin_mv = feed_all[index]
    let gm2_us = gm2_all[index]
    print icorr_ua mc_kohm vcmref_na feed_margin_mv gm2_us
    let index = index + 1
  end
end
.endc
.end
