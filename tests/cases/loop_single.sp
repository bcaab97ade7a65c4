single-break loop with a known return ratio
* T(s) = a0 / (1 + s r1 c1) / (1 + s r2 c2) * Zl / (rs + Zl), with Zl = rl || cl. The break
* sits between the source resistance rs and the load, so neither injection alone gives T.
* The pole of r2 c2 takes the phase through -180 deg inside the sweep.
.include ../../benches/lib/tian_probe.sp
.param a0=1000 r1=1k c1=159.155n r2=1k c2=7.95775p rs=1k rl=1k cl=318.31p

e1 n1 0 y 0 {-a0}
r1 n1 n2 {r1}
c1 n2 0 {c1}
e2 n3 0 n2 0 1
r2 n3 n4 {r2}
c2 n4 0 {c2}
e3 n5 0 n4 0 1
rs n5 x {rs}
xtian x y tian_probe
rl y 0 {rl}
cl y 0 {cl}

.control
set num_threads=1
alter @v.xtian.vinj[acmag] = 1
alter @i.xtian.iinj[acmag] = 0
ac dec 50 10 1g
set tian_run = $curplot
alter @v.xtian.vinj[acmag] = 0
alter @i.xtian.iinj[acmag] = 1
ac dec 50 10 1g
let vdrv1 = {$tian_run}.v(xtian.a)
let vload1 = {$tian_run}.v(xtian.b)
let idrv1 = {$tian_run}.i(v.xtian.vdrv)
let iload1 = {$tian_run}.i(v.xtian.vload)
let vdrv2 = v(xtian.a)
let vload2 = v(xtian.b)
let idrv2 = i(v.xtian.vdrv)
let iload2 = i(v.xtian.vload)
set wr_singlescale
set wr_vecnames
wrdata loop_single.dat vdrv1 vload1 idrv1 iload1 vdrv2 vload2 idrv2 iload2
.endc
.end
