* Corners of the CM3 study

.lib tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param avdd=3.3
.endl tt

.lib ss
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.param avdd=3.0
.endl ss

.lib ff
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -40
.param avdd=3.6
.endl ff

.lib tt_mm
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.param avdd=3.3
.endl tt_mm
