* Corners of the mirror pair study

.lib tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param avdd=3.3 gmd=80u cload=10p
.endl tt

.lib ss
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.param avdd=3.0 gmd=62.4u cload=11.15p
.endl ss

* The ff runs measure the mirror transfer only, which does not depend on gmd or cload
.lib ff
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -40
.param avdd=3.6 gmd=80u cload=10p
.endl ff
