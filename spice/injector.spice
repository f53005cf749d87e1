* injector: direct-injection buffer, gate switch, gate hold and column clamp
.subckt injector vint out col drain run vdd vss

* RUN INVERTER
XMrp runb run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrn runb run vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* BUFFER
* Long and narrow with its n-well on vint: no body effect at the bottom of the swing, little DIBL at the top.
XMbuf drain gate vint vint sg13_lv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* GATE SWITCH
XMgn out run gate vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgp out runb gate vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* GATE HOLD
XMhold gate run vint vint sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* COLUMN CLAMP
XMclamp col runb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOADS
XCw1 gate vss cparasitic c=3f
.ends injector
