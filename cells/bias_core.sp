* Bias core
.subckt bias_core vdd vss oa pg ns rgnd t0 t1 t2 t3 t4
xbgm vdd vss pg na nb ns bgm
xota vdd vss nb na oa ota
xstart vdd vss na pg sense startup
xtrim ns rgnd t0 t1 t2 t3 t4 vss trim_array
.ends bias_core
