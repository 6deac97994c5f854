* aubade_chirp: strip and emitter-return inductance
* Estimates at about 1 pH per um until the core is drawn.
.param drv_strip_end1=15p drv_strip_mid=20p drv_strip_end2=15p drv_return=8p
.param out_strip_end1=25p out_strip_mid=30p out_strip_end2=25p out_return=8p
