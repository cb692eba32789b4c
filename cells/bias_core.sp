* Bias core
.subckt bias_core vdd vss oa pg ns rgnd t0 t1 t2 t3 t4

* The inner nodes of the OTA and the start-up are nets of the core, so that a
* bench reaches them by one name in the schematic and the extracted netlist.
xbgm vdd vss pg na nb ns bgm
xota vdd vss nb na oa first diode bias cz ota
xstart vdd vss na pg first sense awake startup
xtrim ns rgnd t0 t1 t2 t3 t4 vss trim_array
.ends bias_core
