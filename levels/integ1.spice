* First integrator

.subckt integ1 vdda vssa vip vin atp atn vrefp vrefn vcm ib v1p v1n
+ p11 p11b p12 p12b p1 p1b p2 p2b p31 p31b p32 p32b pdp pdpb pdn pdnb irst irstb byp bypb

xota vdda vssa gp gn v1p v1n vcm ib p1 p1b p2 p2b irst irstb integ1_ota
xcore vdda vssa vip vin atp atn vrefp vrefn vcm gp gn v1p v1n
+ p11 p11b p12 p12b p1 p1b p31 p31b p32 p32b pdp pdpb pdn pdnb irst irstb byp bypb integ1_core

* estimated wire loads
* Routes from the core's top edge to the OTA above it, about 30 um each. The core's own wiring
* on these nets comes with its extraction.
cw_gp gp vssa 5f
cw_gn gn vssa 5f
cw_v1p v1p vssa 5f
cw_v1n v1n vssa 5f
.ends
