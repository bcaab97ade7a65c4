fully differential loop with two breaks and a closed common-mode loop
* The differential half circuit sees rl || rd/2 || cl, so
* T(s) = a0 / (1 + s r1 c1) / (1 + s r2 c2) * Zl / (rs + Zl). The common-mode loop
* (gain acm) stays closed and is not excited by the antiphase injection.
.include ../../benches/lib/tian_probe.sp
.param a0=1000 acm=100 r1=1k c1=159.155n r2=1k c2=7.95775p rs=1k rl=2k rd=2k cl=318.31p

* common mode of the loads
ecma cma 0 yp 0 0.5
ecm cm cma yn 0 0.5

* forward path, p side
e1p n1p mp yp yn {-a0/2}
ecp mp 0 cm 0 {-acm}
r1p n1p n2p {r1}
c1p n2p 0 {c1}
e2p n3p 0 n2p 0 1
r2p n3p n4p {r2}
c2p n4p 0 {c2}
e3p n5p 0 n4p 0 1
rsp n5p xp {rs}
xtianp xp yp tian_probe
rlp yp 0 {rl}
clp yp 0 {cl}

* forward path, n side
e1n n1n mn yp yn {a0/2}
ecn mn 0 cm 0 {-acm}
r1n n1n n2n {r1}
c1n n2n 0 {c1}
e2n n3n 0 n2n 0 1
r2n n3n n4n {r2}
c2n n4n 0 {c2}
e3n n5n 0 n4n 0 1
rsn n5n xn {rs}
xtiann xn yn tian_probe
rln yn 0 {rl}
cln yn 0 {cl}

rd yp yn {rd}

.control
set num_threads=1
alter @v.xtianp.vinj[acmag] = 1
alter @v.xtiann.vinj[acmag] = 1
alter @v.xtiann.vinj[acphase] = 180
alter @i.xtianp.iinj[acmag] = 0
alter @i.xtiann.iinj[acmag] = 0
ac dec 50 10 1g
set tian_run = $curplot
alter @v.xtianp.vinj[acmag] = 0
alter @v.xtiann.vinj[acmag] = 0
alter @i.xtianp.iinj[acmag] = 1
alter @i.xtiann.iinj[acmag] = 1
alter @i.xtiann.iinj[acphase] = 180
ac dec 50 10 1g
let vdrv1 = {$tian_run}.v(xtianp.a) - {$tian_run}.v(xtiann.a)
let vload1 = {$tian_run}.v(xtianp.b) - {$tian_run}.v(xtiann.b)
let idrv1 = {$tian_run}.i(v.xtianp.vdrv) - {$tian_run}.i(v.xtiann.vdrv)
let iload1 = {$tian_run}.i(v.xtianp.vload) - {$tian_run}.i(v.xtiann.vload)
let vdrv2 = v(xtianp.a) - v(xtiann.a)
let vload2 = v(xtianp.b) - v(xtiann.b)
let idrv2 = i(v.xtianp.vdrv) - i(v.xtiann.vdrv)
let iload2 = i(v.xtianp.vload) - i(v.xtiann.vload)
set wr_singlescale
set wr_vecnames
wrdata loop_diff.dat vdrv1 vload1 idrv1 iload1 vdrv2 vload2 idrv2 iload2
.endc
.end
