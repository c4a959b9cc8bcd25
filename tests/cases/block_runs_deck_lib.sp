Deck that brings its own models

.lib cornerMOSlv.lib mos_tt
Vsupply vdd 0 {vdd}
.end
