ports of the model's admittance deck on an ideal linear OTA
* Per side: 0.8 pF at each gate, 1.2 mA/V of differential gate voltage out of
* outp and into outn (inverting), 2.5 uS and 1.3 pF at each output.

vgp     vip    0      dc 0 ac 0.5
vgn     vin    0      dc 0 ac 0.5 180
vout    outp   outn   dc 0 ac 0

* AMPLIFIER
cgp     vip    0      0.8p
cgn     vin    0      0.8p
gp      0      outp   vip    vin    -1.2m
gn      0      outn   vip    vin    1.2m
rop     outp   0      400k
ron     outn   0      400k
cop     outp   0      1.3p
con     outn   0      1.3p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac dec 10 10k 100meg
let igate = i(vgp)
let iout = i(vout)
wrdata core_gate.dat igate iout

alter vgp ac = 0
alter vgn ac = 0
alter vout ac = 1
ac dec 10 10k 100meg
let iout = i(vout)
wrdata core_out.dat iout
.endc
.end
