Follower of cmg in the bias generator: offset, closed-loop response and steps, on and waking
.include benches/lib/fixture.sp

.param vdd=1.8
.param lp=0
.param wake=0

vdd     vdd    0      {vdd}
vlp     lp     0      {lp*vdd}
xiref   vdd    iref   iref_mirror

* MODE
* With wake at 1, ena rises at 1 us and cmg falls from vdd to its level over
* the next 100 ns, as the off clamp lets go and stage 1 pulls cmb down.
vena    ena    0      pwl(0 {vdd*(1 - wake)} 1u {vdd*(1 - wake)} 1.002u {vdd})
vhold   hold   0      pwl(0 {wake} 1u {wake} 1.1u 0)

* LEVEL OF CMG
* cmg sits a stage-2 Vsg below vdd in the core. A diode of stage 2's size at
* its 37 uA (half in lp) stands in for it over corners. The diode has only its
* Vsg of Vsd where stage 2 has about 1.6 V, so this level sits 25 to 55 mV
* below the core's and the offset reads up to 1 mV smaller than in the IP.
xm2rep  level  level  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt l=0.5 w=18 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
i2rep   level  0      {37u*(1 - lp/2)}

* CMG DRIVE
vstep   sig    0      dc 0 ac 1 pulse(0 2m 100n 0.2n 0.2n 1)
bcmg    cmg    0      v = v(level) + v(hold)*(v(vdd) - v(level)) + v(sig)

* BIAS AND ITS LOADS
* Mc's gate on vmc, with its channel at cmg as in the core. The fold sinks'
* gates (two 640/2) load vbn and set how fast the follower's tail wakes.
xbias   vdd    0      iref   vbp    vbpc   vbnc   vbn    vmc    cmg    ena    lp     bias
xmc     cmg    vmc    cmg    cmg    sky130_fd_pr__pfet_01v8_lvt l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmsink  0      vbn    0      0      sky130_fd_pr__nfet_01v8 l=2 w=1280 nf=128 ad=185.6 as=191.4 pd=1317.12 ps=1358.28

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cmg) v(vmc) v(xbias.cx) v(sig)

* OFFSET
op
let follower_cmg_v = v(cmg)
let follower_offset_mv = (v(xbias.cx) - v(cmg))*1000
print follower_cmg_v follower_offset_mv

* CLOSED-LOOP RESPONSE
* xmcd's gate is tied to cx inside bias, so the loop cannot be broken there,
* and cmg reaches cx through xmcf's Cgs and xmcd above 100 MHz, so T cannot
* be had from H/(1 - H) either. Peaking of H stands in for the margin.
ac dec 50 1k 10g
let response_db = db(v(xbias.cx)/v(sig))
let follower_peak_db = vecmax(response_db)
meas ac bandwidth_hz when response_db=-3 fall=1
let follower_bw_mhz = bandwidth_hz/1e6
print follower_peak_db follower_bw_mhz

* STEP ON
tran 0.1n 1u 0 0.1n
linearize v(xbias.cx) v(vmc)
let resp = v(xbias.cx)
wrdata follower_cx.dat resp
let resp = v(vmc)
wrdata follower_vmc.dat resp

* WAKING
* From the off state, with cmg at vdd and vmc at vss. Settling is the last
* time cx leaves a 2 mV band around cmg, counted from the ena edge.
alterparam wake=1
reset
alter vstep pulse = [ 0 2m 3u 0.2n 0.2n 1 ]
tran 0.5n 3u 0 0.5n
let error = abs(v(xbias.cx) - v(cmg))
meas tran settled_s when error=2m cross=last
meas tran vmc_low_v min v(vmc) from=1u to=3u
meas tran cx_low_v min v(xbias.cx) from=1u to=3u
let wake_settle_us = (settled_s - 1u)*1e6
let wake_vmc_low_mv = vmc_low_v*1000
let wake_cx_low_mv = cx_low_v*1000
print wake_settle_us wake_vmc_low_mv wake_cx_low_mv

* STEP AFTER WAKING
* The same run kept from 2.5 us, so the record holds only the settled level
* ahead of the 2 mV step at 3 us. vmc is left out because it is still
* settling there.
tran 0.1n 4u 2.5u 0.1n
linearize v(xbias.cx)
let resp = v(xbias.cx)
wrdata wake_cx.dat resp
.endc
.end
