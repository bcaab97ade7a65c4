* Tian double-injection probe for one loop break. Every source is DC 0, so the operating
* point is that of the closed loop. The deck turns the AC injections on with alter.
*
* SINGLE BREAK
* Place xtian DRIVER LOAD tian_probe at the break. For the operating point LABEL:
*   alter @v.xtian.vinj[acmag] = 1
*   alter @i.xtian.iinj[acmag] = 0
*   ac dec 40 1 10g
*   set tian_run = $curplot
*   alter @v.xtian.vinj[acmag] = 0
*   alter @i.xtian.iinj[acmag] = 1
*   ac dec 40 1 10g
*   let vdrv1 = {$tian_run}.v(xtian.a)
*   let vload1 = {$tian_run}.v(xtian.b)
*   let idrv1 = {$tian_run}.i(v.xtian.vdrv)
*   let iload1 = {$tian_run}.i(v.xtian.vload)
*   let vdrv2 = v(xtian.a)
*   let vload2 = v(xtian.b)
*   let idrv2 = i(v.xtian.vdrv)
*   let iload2 = i(v.xtian.vload)
*   set wr_singlescale
*   set wr_vecnames
*   wrdata loop_LABEL.dat vdrv1 vload1 idrv1 iload1 vdrv2 vload2 idrv2 iload2
*
* DIFFERENTIAL BREAK
* Place xtianp on the p side and xtiann on the n side, both from driver to load. The n probe
* is driven in antiphase in both runs:
*   alter @v.xtiann.vinj[acphase] = 180
*   alter @i.xtiann.iinj[acphase] = 180
* Each alter of an acmag above is made on both probes, and each let takes the p side less
* the n side, for example
*   let vdrv1 = {$tian_run}.v(xtianp.a) - {$tian_run}.v(xtiann.a)
*   let vdrv2 = v(xtianp.a) - v(xtiann.a)
* The post script scales by the injected difference, so no factor of 2 is applied here.
*
* A deck that saves selectively must also save, for each probe,
*   save v(xtian.a) v(xtian.b) v.xtian.vdrv#branch v.xtian.vload#branch

.subckt tian_probe drv load
vdrv drv a dc 0            $ driver current and driver-side voltage
vinj b a dc 0 ac 0         $ series voltage injection
iinj 0 b dc 0 ac 0         $ current injection on the load side
vload b load dc 0          $ load current and load-side voltage
.ends tian_probe
