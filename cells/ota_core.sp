* OTA and common-mode loop, the drawn core
.subckt ota_core vdd vss vip vin outp outn vcmref cmb cmg vbp vbpc vbnc vbn vmc
xota   vdd vss vip vin outp outn foldp foldn vbp vbpc vbnc vbn ota
xcmfb  vdd vss outp outn vcmref foldp foldn cmb cmg vbp vbpc vbnc vbn vmc cmfb

* WIRE-LOAD ESTIMATES
* Removed once the core is drawn and extracted.
cwire_outp   outp   vss  30f
cwire_outn   outn   vss  30f
cwire_foldp  foldp  vss  15f
cwire_foldn  foldn  vss  15f
cwire_vip    vip    vss  10f
cwire_vin    vin    vss  10f
cwire_cmb    cmb    vss  10f
cwire_cmg    cmg    vss  10f
.ends ota_core
