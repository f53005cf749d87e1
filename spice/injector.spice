* injector: direct-injection buffer, gate switch, gate hold and column clamp
.subckt injector vint out col drain run vdd vss

* RUN INVERTER
XMrp runb run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrn runb run vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* BUFFER
* Narrow and long with its n-well on vint: no body effect at the bottom of the swing, little DIBL
* at the top, and 0.9 pA of gate tunnelling into the drain at ff_hot. It needs the gate floor at 0.10 V
* for 50 nA at ss_cold with vint at the bottom.
XMbuf drain gate vint vint sg13_lv_pmos w=0.22u l=6u as=0.075p ad=0.075p ps=1.12u pd=1.12u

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
