* Behavioural stand-ins for the sine bench: a lossy integrator with the IP's
* ports (ena and lp taken and left unused), a pole in its amplifier and an input offset that follows the square
* of the input, and ideal versions of the bench's reference and load.
.param gain=89 pole=30meg rectify=2m

.subckt integrator vdd vss inp inn outp outn vcmref iref ena lp
rinp    inp    vgp    40k
rinn    inn    vgn    40k
cfp     vgp    outp   1.88p
cfn     vgn    outn   1.88p
bgate   gate   0      v = v(vgp) - v(vgn) + {rectify}*(v(inp) - v(inn))^2
rlag    gate   lag    1
clag    lag    0      {1/(6.2831853*pole)}
bop     outp   0      v = v(vcmref) - {gain}/2*v(lag)
bon     outn   0      v = v(vcmref) + {gain}/2*v(lag)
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
