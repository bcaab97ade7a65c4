* OTA and common-mode loop, the drawn core
.subckt ota_core vdd vss vip vin outp outn vcmref cmb cmg vbp vbpc vbnc vbn vmc
xota   vdd vss vip vin outp outn foldp foldn vbp vbpc vbnc vbn ota
xcmfb  vdd vss outp outn vcmref foldp foldn cmb cmg vbp vbnc vbn vmc cmfb
.ends ota_core
