* PTAT generator's bipolar pair, one unit against two groups of four
.subckt ptat_gen vdd vss oap pgp pt0 pt1 pt2 pt3 pt4
xq1 vss vss ea nokit_pnp
xq2a vss vss e2 nokit_pnp m=4
xq2b vss vss e2 nokit_pnp m=4
xrp eb e2 pt0 pt1 pt2 pt3 pt4 vss ptrim_array
xmq1 ea pgp vdd vdd nokit_pfet w=8 l=8
xmq2 eb pgp vdd vdd nokit_pfet w=8 l=8
.ends ptat_gen
