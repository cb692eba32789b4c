* Bias core
.subckt bias_core vdd vss oa pg ns rgnd t0 t1 t2 t3 t4
xbgm vdd vss pg na nb ns bgm

* The OTA's inner nodes are nets of the core, so that a bench reaches them
* by the same name in the schematic and in the extracted netlist.
xota vdd vss nb na oa first diode bias cz ota

xstart vdd vss na pg sense startup
xtrim ns rgnd t0 t1 t2 t3 t4 vss trim_array
.ends bias_core
