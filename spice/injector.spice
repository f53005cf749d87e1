* injector: direct-injection buffer and its replica, gate switch, gate hold and column clamp
.subckt injector vint out col track ncas run vdd vss

* RUN INVERTER
XMrp runb run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrn runb run vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* BUFFER AND REPLICA
* Narrow and long with their n-wells on vint: no body effect at the bottom of the swing, little
* DIBL at the top. Both sit at the kit's least width because gate tunnelling into the drain scales
* with it. The lengths set the gate window. At 100 nA with vint at the bottom of the swing on the
* slow process the gate sits near 75 mV, just above the level where the second stage's NMOS leaves
* saturation and the loop loses its margin. Shorter devices leak more at the top of the swing and
* lift the 100 nA crossover towards the second stage's resonance near 4 MHz.
XMbuf col gate vint vint sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMrep rep gate vint vint sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; a third of the photocurrent

* COPY OF THE PHOTOCURRENT
* The replica's current returns to the column through Md, so all of it is still injected. Md and
* the copy are thick oxide because a thin-oxide pair passes 0.4 to 9 nA at Vgs = 0 and its gate
* tunnels into rep. The cascode keeps the copy's drain level with Md's.
XMd rep rep col vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcp cp rep vss vss sg13_hv_nmos w=3u l=1u ng=3 as=1.02p ad=1.02p ps=8.04u pd=8.04u       ; three times Md, so the copy equals Iph
XMcc track ncas cp vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* GATE SWITCH
XMgn out run gate vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgp out runb gate vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* GATE HOLD
* The hold ties the gate to vdd, not vint. Off, it leaks from vdd into the amplifier output, which
* costs nothing; a hold on vint leaked up to 0.4 nA out of Cint at ff_hot.
XMhold gate run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* COLUMN CLAMP
XMclamp col runb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 0.14 pA off at ff_hot, 5.8 pA for a thin-oxide 0.5/0.13

* WIRE LOADS
XCw1 gate vss cparasitic c=3f
.ends injector
