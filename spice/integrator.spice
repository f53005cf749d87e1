.subckt integrator vint cbot rst_n vdd vss

* CINT
* 25.82 um square at 1.5 fF/um2. The bottom plate is its own pin (cbot), tied to vss at the
* macro's edge, so a testbench can read the charge in Cint's own branch. Its parasitic to the
* substrate then stays off vint.
XCint vint cbot cap_cmim w=25.82u l=25.82u

* RESET
* W/L sets both the off leakage into vint at ff_hot and the reset time at
* ss_cold, and the two trade one for one. 1u/2u leaks 0.4 pA at ff_hot with
* vint at the bottom of the swing, and resets 0.4 V to within 4 mV in 0.85 us
* at ss_cold.
XMreset vint rst_n vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOAD
XCvint vint vss cparasitic c=10f
.ends integrator
