* Behavioural stand-ins for the mode benches: an integrator whose outputs,
* bias lines and supply current follow ena and lp with set time constants,
* and ideal versions of the benches' fixtures.
.param tcm=1u tdm=0.5u dmv=0.1 tbp=0.5u tvmc=0.8u tbump=0.5u bumpv=0.2
.param ioff=0.5u ion=500u offlevel=3m

.subckt integrator vdd vss inp inn outp outn vcmref iref ena lp

* WAKE STATES
* Each node is a first-order response to ena, normalised to 0 and 1.
bon     on     0      v = v(ena)/1.8
ron1    on     wake   1k
cwake   wake   0      {tcm/1k}
ron2    on     wbp    1k
cwbp    wbp    0      {tbp/1k}
ron3    on     wvmc   1k
cwvmc   wvmc   0      {tvmc/1k}
cdm     on     dmh    {tdm/1k}
rdm     dmh    0      1k

* TOGGLE BUMP
blpn    lpn    0      v = v(lp)/1.8
cbump   lpn    bump   {tbump/1k}
rbump   bump   0      1k

* OUTPUTS, LINES AND SUPPLY
bop     outp   0      v = v(vcmref)*v(wake) + {bumpv}*v(bump) + {dmv}/2*v(dmh) + {offlevel}*(1 - v(on))
bon2    outn   0      v = v(vcmref)*v(wake) + {bumpv}*v(bump) - {dmv}/2*v(dmh) + {offlevel}*(1 - v(on))
bvbp    vbp    0      v = 1.8 - 0.6*v(wbp)
bvmc    vmc    0      v = 0.8*v(wvmc)
bidd    vdd    vss    i = {ioff}*(1 - v(on)) + {ion}*v(on)
riref   iref   vss    100k
.ends integrator

.subckt iref_mirror vdd out
iset    vdd    out    10u
.ends iref_mirror

.subckt next_stage outp outn vref vss
rnp     outp   vg     40k
rnn     outn   vg     40k
cnext   vg     vref   4p
.ends next_stage

.subckt source_drive outp outn inp inn sig target
bsp     inp    0      v = 0.6 + 0.5*v(sig)
bsn     inn    0      v = 0.6 - 0.5*v(sig)
.ends source_drive

.subckt source_drive_held outp outn inp inn sig target hold
bsp     inp    0      v = 0.6 + 0.5*v(sig)
bsn     inn    0      v = 0.6 - 0.5*v(sig)
.ends source_drive_held
