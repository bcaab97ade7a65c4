OTA noise by device group, on the schematic
.include benches/lib/fixture.sp

.param vdd=1.8
.param lp=0

vdd     vdd    0      {vdd}
vena    ena    0      {vdd}
vlp     lp     0      {lp*vdd}
vcmr    vrs    0      0.6
rcmr    vrs    vcmref 100
xiref   vdd    iref   iref_mirror

* SOURCE AND FEEDBACK
* Rin is left out, so the noise at the gates is the OTA's own.
* The 100 MOhm bias resistors are noiseless: they only set the gate DC level.
vsrcp   srcp   0      0.6
vsrcn   srcn   0      0.6
xcinp1  srcp   vip    sky130_fd_pr__cap_mim_m3_1 w=21.39 l=21.39
xcinp2  srcp   vip    sky130_fd_pr__cap_mim_m3_1 w=21.39 l=21.39
xcinn1  srcn   vin    sky130_fd_pr__cap_mim_m3_1 w=21.39 l=21.39
xcinn2  srcn   vin    sky130_fd_pr__cap_mim_m3_1 w=21.39 l=21.39
xcfp1   vip    outp   sky130_fd_pr__cap_mim_m3_1 w=21.39 l=21.39
xcfp2   vip    outp   sky130_fd_pr__cap_mim_m3_1 w=21.39 l=21.39
xcfn1   vin    outn   sky130_fd_pr__cap_mim_m3_1 w=21.39 l=21.39
xcfn2   vin    outn   sky130_fd_pr__cap_mim_m3_1 w=21.39 l=21.39
rbiasp  vip    vrs    100meg noisy=0
rbiasn  vin    vrs    100meg noisy=0

* GATE REFERENCE
* .noise drives only its named source, at unit magnitude, so one 0 V source
* feeds the two series sources at +0.5 and -0.5: the noise is referred to 1 V
* across the pair's gates.
vgate   gate   0      dc 0 ac 1
egatep  vip    gp     gate   0      0.5
egaten  vin    gn     gate   0      -0.5

xbias   vdd    0      iref   vbp    vbpc   vbnc   vbn    vmc    cmb    ena    lp     bias
xcore   vdd    0      gp     gn     outp   outn   vcmref cmb    cmb    vbp vbpc vbnc vbn vmc ota_core
clp     outp   0      2p
cln     outn   0      2p

* DRAIN INJECTION
* Antiphase current into the folding nodes, only for the input-shorted figure.
* A gate source also charges the pair's Cgg, which an intrinsic drain noise
* current does not, so the two referrals differ by about Cgg/(Cin + Cf).
iinjp   0      xcore.foldp dc 0 ac 0
iinjn   0      xcore.foldn dc 0 ac 0

.control
set num_threads=1
op
let gm_pair = (@m.xcore.xota.xminp.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xcore.xota.xminn.msky130_fd_pr__pfet_01v8_lvt[gm])/2

noise v(outp, outn) vgate lin 1 1meg 1meg 1
let total = onoise_spectrum
let gain = onoise_spectrum/inoise_spectrum
let vn_nv = inoise_spectrum*1e9

* DEVICE GROUPS
set nfet = msky130_fd_pr__nfet_01v8
set pfet = msky130_fd_pr__pfet_01v8_lvt
let pair = 0
let sink = 0
let source = 0
let cascode = 0
let tail = 0
let cmfb = 0
let bias = 0
let bench = onoise_rcmr^2
foreach dev xminp xminn
  let pair = pair + onoise.m.xcore.xota.{$dev}.$pfet^2
end
foreach dev xmsinkp xmsinkn
  let sink = sink + onoise.m.xcore.xota.{$dev}.$nfet^2
end
foreach dev xmsrcp xmsrcn
  let source = source + onoise.m.xcore.xota.{$dev}.$pfet^2
end
foreach dev xmcasnp xmcasnn
  let cascode = cascode + onoise.m.xcore.xota.{$dev}.$nfet^2
end
foreach dev xmcaspp xmcaspn
  let cascode = cascode + onoise.m.xcore.xota.{$dev}.$pfet^2
end
let tail = onoise.m.xcore.xota.xmtail.$pfet^2
foreach dev xmshp xmshn xmshr xmshc xmfsnk xmfmsnk xmsnka xmsnkb xmcsa xmcsb
  let cmfb = cmfb + onoise.m.xcore.xcmfb.{$dev}.$nfet^2
end
foreach dev xmfcna xmfcnb xmfgdio xmfma xmfmb
  let cmfb = cmfb + onoise.m.xcore.xcmfb.{$dev}.msky130_fd_pr__nfet_01v8_lvt^2
end
foreach dev xmfdio xmfeed xmfsrc xmflev xmfrep xmfgsrc xmta1 xmta2 xma1 xma2 xmtb1 xmtb2 xmb1 xmb2 xmmira xmmirb xmc xm2p xm2n
  let cmfb = cmfb + onoise.m.xcore.xcmfb.{$dev}.$pfet^2
end
foreach dev xrshp xrshn xrshr xrfdio xrfeed xrdega1 xrdega2 xrdegb1 xrdegb2 xrmira xrmirb
  let cmfb = cmfb + onoise_r.xcore.xcmfb.{$dev}.x0.rbody^2 + onoise_r.xcore.xcmfb.{$dev}.x0.rhead^2
end
foreach dev xmnb xmnx xmny xmnc0 xmn0 xmcs xmck xmcv
  let bias = bias + onoise.m.xbias.{$dev}.$nfet^2
end
foreach dev xmp0 xmpb xmp1 xmpc1 xmcm xmcp xmcr xmcq
  let bias = bias + onoise.m.xbias.{$dev}.$pfet^2
end
foreach dev xmcf xmcd
  let bias = bias + onoise.m.xbias.{$dev}.msky130_fd_pr__nfet_01v8_lvt^2
end
foreach dev xrb xrfc xrx xry xrfn
  let bias = bias + onoise_r.xbias.{$dev}.x0.rbody^2 + onoise_r.xbias.{$dev}.x0.rhead^2
end
foreach dev xmpset xmpout
  let bench = bench + onoise.m.xiref.{$dev}.msky130_fd_pr__pfet_01v8^2
end

let vn_pair_nv = sqrt(pair)/gain*1e9
let vn_sink_nv = sqrt(sink)/gain*1e9
let vn_source_nv = sqrt(source)/gain*1e9
let vn_cascode_nv = sqrt(cascode)/gain*1e9
let vn_tail_nv = sqrt(tail)/gain*1e9
let vn_cmfb_nv = sqrt(cmfb)/gain*1e9
let vn_bias_nv = sqrt(bias)/gain*1e9
let vn_bench_nv = sqrt(bench)/gain*1e9
let groups_error_pct = 100*((pair + sink + source + cascode + tail + cmfb + bias + bench)/total^2 - 1)

* INPUT-SHORTED FIGURE
alter vgate ac = 0
alter iinjp acmag = 0.5
alter iinjn acmag = 0.5
alter iinjn acphase = 180
ac lin 1 1meg 1meg
let vn_shorted_nv = noise1.total/mag(v(outp) - v(outn))/op1.gm_pair*1e9

* A device missing from the groups leaves its noise out of the sum, so the
* figures are printed only where the groups add up to the total.
if abs(noise1.groups_error_pct) < 0.01
  setplot noise1
  print vn_nv vn_pair_nv vn_sink_nv vn_source_nv vn_cascode_nv vn_tail_nv vn_cmfb_nv vn_bias_nv vn_bench_nv groups_error_pct
  print ac1.vn_shorted_nv
else
  echo "noise: device groups do not add up to the total noise"
  print noise1.groups_error_pct
  quit 1
end
.endc
.end
