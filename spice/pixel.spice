.subckt pixel col pix sel byp vss

* SELECT
* Narrow and at minimum length. Off, it is the geometry that leaks least at
* ff_hot (longer channels leak more in this kit), and on, its gate tunnelling
* stays under 1 pA with the select line at the reduced row-driver level.
XMsel col sel pix vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u

* BYPASS
* Wider than the select switch, so a bypassed pixel at 100 nA sits only about
* 0.15 mV below ground and the unselected select switches see little voltage.
XMbyp pix byp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOADS
XCpix pix vss cparasitic c=1f
XCsel sel vss cparasitic c=4f
XCbyp byp vss cparasitic c=4f
.ends pixel
