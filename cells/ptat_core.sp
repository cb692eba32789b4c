* PTAT core
.subckt ptat_core vdd vss pgp pt0 pt1 pt2 pt3 pt4

* strap the OTA output to the mirror gates
* The loop bench opens this strap, as it opens the core's oa-pg strap.
xgen vdd vss pgp pgp pt0 pt1 pt2 pt3 pt4 ptat_gen
.ends ptat_core
