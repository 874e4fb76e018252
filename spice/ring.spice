.subckt ring band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ictl ck_p3 ck_p2 ck_p1 ck_p0 ck_n3 ck_n2 ck_n1 ck_n0 iref iscale vring vdd vss

* SUPPLY
* The stages and every current source on ictl run from the regulated vring, so that vdd reaches
* the ring frequency only through the regulator's rejection. The bbpd's sources take vring from
* this port.
xreg vdd vring iref vss ring_regulator

* DELAY STAGES
* The last stage is crossed back into the first, so the ring inverts once around the loop.
* The four stages share one start net, so they kick and release together. With a net for each
* stage the releases drifted apart and the ring kept re-kicking itself at about 235 MHz (tt, 125 C).
xstage0 ck_n3 ck_p3 ck_p0 ck_n0 ictl vring vss start ring_stage
xstage1 ck_p0 ck_n0 ck_p1 ck_n1 ictl vring vss start ring_stage
xstage2 ck_p1 ck_n1 ck_p2 ck_n2 ictl vring vss start ring_stage
xstage3 ck_p2 ck_n2 ck_p3 ck_n3 ictl vring vss start ring_stage

* TUNING
xband band4 band3 band2 band1 band0 iref ictl iscale vring vss band_dac
xfine fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 iscale ictl vring vss fine_dac

.ends
