* trim_cmp: inverter on the amplifier output, powered in trim mode only
.subckt trim_cmp out cmp tm vdd vss

XMtp tmb tm vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtn tmb tm vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* GATED INVERTER
* Skewed so the trip point (0.61 V at ss_cold, 0.73 V at tt, 0.87 V at ff_hot) sits where the buffer
* gate works at that corner. The amplifier's finite gain then costs little between the output found
* in trim and the output in operation. cmp is high while the output sits low, which asks the
* search to keep the trial bit.
XMhead vh tmb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp x out vh vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn x out vf vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMfoot vf tm vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMidle x tmb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; cmp low outside trim

* RESTORING BUFFER
XMrp1 xb x vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrn1 xb x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMrp2 cmp xb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrn2 cmp xb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends trim_cmp
