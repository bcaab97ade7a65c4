single-break loop with three equal real poles
* T(s) = a0 rl / (rs + rl) / (1 + s/wp)^3, with wp = 1/(r1 c1) = 1/(r2 c2) = 1/((rs || rl) cl).
* The phase reaches -180 deg at sqrt(3) wp, where |T| is an eighth of its low-frequency value.
* The coupling capacitor ch with rh adds a zero at the origin. Its default corner lies far
* below the sweep, and a smaller ch makes |T| rise through 0 dB at low frequency.
.include ../../benches/lib/tian_probe.sp
.param a0=8 ch=1 rh=1meg r1=1k c1=159.155p r2=1k c2=159.155p rs=1k rl=1k cl=318.31p

e1 n1 0 y 0 {-a0}
ch n1 n2 {ch}
rh n2 0 {rh}
e2 n3 0 n2 0 1
r1 n3 n4 {r1}
c1 n4 0 {c1}
e3 n5 0 n4 0 1
r2 n5 n6 {r2}
c2 n6 0 {c2}
e4 n7 0 n6 0 1
rs n7 x {rs}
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
wrdata loop_triple.dat vdrv1 vload1 idrv1 iload1 vdrv2 vload2 idrv2 iload2
.endc
.end
