least saturation margin as the margins bench finds it, on level-1 devices
* Three NMOS at Vgs - Vt = 0.5 V with Vds of 0.9, 0.6 and 0.55 V, so their
* margins are 400, 100 and 50 mV. The test puts the bench's own lines in
* place of the marker below.
.model nlevel nmos level=1 vto=0.5 kp=100u
.subckt stub d1 d2 d3 g
m1 d1 g 0 0 nlevel w=10u l=1u
m2 d2 g 0 0 nlevel w=10u l=1u
m3 d3 g 0 0 nlevel w=10u l=1u
.ends stub
vg g 0 1.0
vd1 d1 0 0.9
vd2 d2 0 0.6
vd3 d3 0 0.55
xdut d1 d2 d3 g stub

.control
set num_threads=1
set devices = ( m1 m2 m3 )
set feed = ( m1 m2 )
set label = bal
let misses = 0
let index = 0
let sat_all = vector(3)
let feed_all = vector(3)
op
BENCH_LOOPS
let sat_margin_mv = sat_all[0]
let feed_margin_mv = feed_all[0]
print sat_margin_mv feed_margin_mv misses
.endc
.end
