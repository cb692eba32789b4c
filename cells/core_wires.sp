* Estimated core wire loads
* These stand in for routing until the core is drawn. An instance reaches the
* core's inner nodes by hierarchical names, so no drawn cell carries them.
.subckt core_wires pg ns na nb vss
cwpg pg vss 30f
cwns ns vss 10f
cwna na vss 8f
cwnb nb vss 8f
.ends core_wires
