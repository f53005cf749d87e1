* error_amp: folded cascode with its input at ground, CS second stage, trim DAC
.subckt error_amp col out vint code0 code1 code2 code3 code4 half run tm nbias pbias ncas pcas ndac vdd vss

* INPUT PAIR
XMtail tail pbias vdd vdd sg13_lv_pmos w=5u l=0.5u ng=10 as=1.02p ad=1.02p ps=10.1u pd=10.1u   ; 1.0 uA, fingers as wide as the bias diode
* Thick oxide on the column input: the thin-oxide pair tunnelled 2 pA (tt) to 11 pA (ff_hot) onto the column.
XM1 fold1 col tail tail sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u   ; weak inversion, well on tail
XM2 fold2 vss tail tail sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* FOLDING SINKS
* 1.6 uA leaves about 1 uA in each cascode after the input and the DAC share.
XM3 fold1 nbias vss vss sg13_lv_nmos w=8u l=1u ng=16 as=1.53p ad=1.53p ps=15.1u pd=15.1u
XM4 fold2 nbias vss vss sg13_lv_nmos w=8u l=1u ng=16 as=1.53p ad=1.53p ps=15.1u pd=15.1u

* NMOS CASCODES
XM5 o1 ncas fold1 vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 mir ncas fold2 vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS CASCODE MIRROR
XM7 top1 mir vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM8 top2 mir vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM9 o1 pcas top1 vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM10 mir pcas top2 vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SECOND STAGE
XM11 out o1 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 2 uA
XM12 out pbias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=20 as=1.87p ad=1.87p ps=18.5u pd=18.5u

* COMPENSATION
* The nulling resistance is an NMOS with its gate on vint and its channel at the buffer gate, so it
* sees the buffer's own Vsg and its conductance follows the photocurrent. The zero then moves with
* the photocurrent, where a fixed Rz covers about one decade of it.
XCc o1 mzt cap_cmim w=8.94u l=8.94u                  ; 120 fF
XMzt mzt vint mz vss sg13_lv_nmos w=0.6u l=1.75u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* In trim mode the output crosses mid-rail open loop with vint at vdd, where the tracking device would
* turn off and leave the amplifier uncompensated. A switch shorts it while tm is high.
XMtn mzt tm mz vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtp mzt tmb mz vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtip tmb tm vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtin tmb tm vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRz mz out vss rppd w=0.5u l=96u                      ; 50 kOhm floor; more lets Cz lift the loop gain above 0 dB near 20 MHz
* Cz goes into the mirror-side folding node, so its current reaches o1 with the sign of gm1.
XCz col fold2 cap_cmim w=25.82u l=25.82u              ; 1 pF

* PRESET
* While run and tm are both low the output is held at vdd, so the loop starts with the buffer off.
XMnr1 nr run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMnr2 preset tm nr vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMnr3 preset run vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMnr4 preset tm vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpb presetb preset vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpbn presetb preset vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpo1 o1 preset vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpout out presetb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TRIM DAC
* Binary sinks of equal fingers (narrow-width Vth shift breaks width scaling), steered between the folding nodes. A set bit pulls from fold1, which moves
* the output down. The half cell pulls from fold2 while half is high, half an LSB the other way.
XMd0 d0 ndac vss vss sg13_lv_nmos w=0.5u l=6.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; LSB finger, 6 nA
XMd1 d1 ndac vss vss sg13_lv_nmos w=1u l=6.5u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd2 d2 ndac vss vss sg13_lv_nmos w=2u l=6.5u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd3 d3 ndac vss vss sg13_lv_nmos w=4u l=6.5u ng=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMd4 d4 ndac vss vss sg13_lv_nmos w=8u l=6.5u ng=16 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMdh dh ndac vss vss sg13_lv_nmos w=0.5u l=18u as=0.17p ad=0.17p ps=1.68u pd=1.68u            ; long, so it sinks half an LSB

XMi0p c0b code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi0n c0b code0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMi1p c1b code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi1n c1b code1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMi2p c2b code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi2n c2b code2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMi3p c3b code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi3n c3b code3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMi4p c4b code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi4n c4b code4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMihp hb half vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMihn hb half vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

XMs0a fold1 code0 d0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs0b fold2 c0b d0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs1a fold1 code1 d1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs1b fold2 c1b d1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs2a fold1 code2 d2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs2b fold2 c2b d2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs3a fold1 code3 d3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs3b fold2 c3b d3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs4a fold1 code4 d4 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMs4b fold2 c4b d4 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsha fold2 half dh vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMshb fold1 hb dh vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WIRE LOADS
XCw1 o1 vss cparasitic c=3f
XCw2 out vss cparasitic c=5f
XCw3 fold2 vss cparasitic c=3f
.ends error_amp
