* error_amp: folded cascode with its input at ground, PMOS common-source second stage, trim DAC
.subckt error_amp col out track code0 code1 code2 code3 code4 half run tm nbias pbias ncas pcas ndac vdd vss

* INPUT PAIR
XMtail tail pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=8 as=0.68p ad=0.68p ps=8.5u pd=8.5u   ; 1.2 uA, fingers as wide as the bias diode
* Thick oxide on the column input: a thin-oxide pair tunnels 2 to 11 pA onto the column.
XM1 fold1 col tail tail sg13_hv_pmos w=16u l=1u ng=8   ; 16 um2 a side for 1.8 mV of offset, gm1 near 12.5 uS
XM2 fold2 vss tail tail sg13_hv_pmos w=16u l=1u ng=8

* FOLDING SINKS
* The sinks set most of the offset at 6 um2 a side (6.5 mV rms against 3.7 mV from the pair), so they
* are four times larger at the same W/L and current, with a diode of their own length. Sinks 4 to 8 um
* long cut the offset further but raise the first stage's output resistance, which cost 5 to 25 deg
* of margin at 3 to 30 pA at ss_cold.
XMsp nsink pbias vdd vdd sg13_lv_pmos w=1u l=0.5u ng=2   ; 0.3 uA
XMsn nsink nsink vss vss sg13_lv_nmos w=3u l=2u ng=2     ; the array's end fingers
XM3 fold1 nsink vss vss sg13_lv_nmos w=12u l=2u ng=8     ; 1.3 uA, 0.8 uA left in each cascode
XM4 fold2 nsink vss vss sg13_lv_nmos w=12u l=2u ng=8

* NMOS CASCODES
XM5 o1 ncas fold1 vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 mir ncas fold2 vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS CASCODE MIRROR
XM7 top1 mir vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XM8 top2 mir vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XM9 o1 pcas top1 vdd sg13_lv_pmos w=4u l=0.5u ng=2
XM10 mir pcas top2 vdd sg13_lv_pmos w=4u l=0.5u ng=2

* SECOND STAGE
* A PMOS driver puts o1 one Vsg below vdd (0.8 V at tt), level with the mirror node, so the NMOS
* cascode keeps about 0.6 V.
XM11 out o1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8 as=1.5p ad=1.5p ps=16u pd=16u
XM12 out nbias vss vss sg13_lv_nmos w=8u l=2u ng=16 as=1.5p ad=1.5p ps=16u pd=16u   ; 1.8 uA, long for a stage gain near 45

* MILLER COMPENSATION
XCc n1 m cap_cmim w=8.94u l=8.94u                    ; 120 fF, integral gain gm1/Cc near 1e8/s for the ramp at 50 nA
* Rs is rhigh, because a 1 MOhm rppd spreads about 90 fF along its length, which takes Cc's current
* to ground before it reaches out. No capacitor at m: 60 fF there put the second stage's own loop
* above 0 dB near 3 to 4 MHz on half the ss_cold mismatch samples. Above a few nA the crossover
* follows gm1*Rs*gm_b/Ccol, so Rs is sized with the buffer: longer lifts the 100 nA crossover into
* that resonance on ss_cold mismatch samples, shorter moves its zero towards the crossover at ff_hot.
XRs m out vss rhigh w=0.5u l=510u                     ; 1.65 MOhm at 27 C, 1.12 at bcs and 70 C, 2.2 at wcs and 0 C

* TRACKING NULLING RESISTANCE
* Mz sits in series with Rs at Vds = 0, so it is a resistor of Ut/I. Its gate hangs one diode drop
* below a replica of o1, and that diode carries the injector's copy of the photocurrent, so the
* resistance falls as 1/Iph. Mz2 caps it near 150 MOhm where the copy vanishes.
XMz n1 track o1 o1 sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMz2 n1 x2 o1 o1 sg13_lv_pmos w=0.15u l=60u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* LARGE-SIGNAL GUARDS
* Mz at Vds = 0 can only pass about the copy current, so a transient Cc current saturates it and
* opens the Miller loop; o1 then slews and the output rails. Da carries that current once n1 falls
* a diode drop below o1. Cx slows the tracking node, so the nulling resistance does not follow the
* ripple of the buffer current, which closed a second loop at 1 nA and sustained a relaxation cycle.
XDa n1 n1 o1 o1 sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCx track o1r cap_cmim w=25.8u l=25.8u                ; 1 pF
XMd1 o1r o1r vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; one finger of M11 at 1/8 of its current
XMbl o1r nbias vss vss sg13_lv_nmos w=1u l=1u ng=2 as=0.19p ad=0.19p ps=2.9u pd=2.9u
* Mrs opens the replica diode while run is low, so the copy path draws nothing in power-down.
XMrs o1s runb o1r o1r sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMr track track o1s o1r sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2 x2 x2 o1r o1r sg13_lv_pmos w=4u l=1u ng=2
XMf x2 nbias vss vss sg13_lv_nmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 65 nA through Mr2

* While run is low (power-down, wake-up, trim) the tracking node is pulled low, which shorts Mz, so the open-loop
* amplifier in trim mode keeps its nulling resistance at Rs.
XMrip runb run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrin runb run vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMxr track runb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIAS DECOUPLING
* The output's swing reaches nbias through M12's gate-drain capacitance and ncas through the
* cascodes, and each bias diode is a few hundred kOhm, so the folding sinks and cascodes followed the
* output and the loop gain came back above 0 dB at 10 to 30 nA. The old 0.15 um / 1000 um Mdz had
* hidden 1 pF on nbias in its gate.
XCn nbias vss cap_cmim w=25.8u l=25.8u                ; 1 pF, charged in 3 us by the reference at wake-up
XCnc ncas vss cap_cmim w=25.8u l=25.8u                ; 1 pF

* COLUMN CAPACITANCE
* Cz holds the column near 2.15 pF whatever the array adds, which keeps the plant's unity gain at
* 100 nA below the second pole.
XCz col vss cap_cmim w=36.5u l=36.5u                  ; 2 pF

* ANTI-WINDUP CLAMP AND COLUMN SINK
* When o1 falls 0.25 V below its working level the buffer is off. Maw then holds o1 at the floor
* node x2, and the current it supplies, which is the first stage's output current, reaches Ds through
* Paw2 at 1.5 times and the thick-oxide sink on the column at 0.8 times. Mdz takes the first 4.6 nA
* at Ds, which is 3 nA of clamp current, so in normal operation the sink's gate sits at 0 V and it
* leaks like an off hv NMOS. Mdz also discharges Ds's gate (about 170 fF) after a clamp event: with
* 3 nA the sink kept drawing 0.1 nA from the column for 20 us after a wake-up on samples that settle
* below ground.
XMbi vb pbias vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMvbr vb runb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clamp bias off in power-down
XMb vb vb x2 vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMaw aw vb o1 vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; small, o1's capacitance sets the second stage's reach
XPaw aw aw vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XPaw2 ds aw vdd vdd sg13_lv_pmos w=6u l=1u ng=3 as=1.36p ad=1.02p ps=8.68u pd=6.68u   ; 1.5 times Paw
XMdz ds nbias vss vss sg13_lv_nmos w=0.15u l=60u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; 4.6 to 4.7 nA over the corners
XDs ds ds vss vss sg13_hv_nmos w=7.5u l=1u ng=5 as=1.53p ad=1.02p ps=10.6u pd=6.8u   ; Msk at 0.53 of Ds: the sink carries 0.8 of the clamp current, as before
XMsk col ds vss vss sg13_hv_nmos w=4u l=1u ng=2
XMdsr ds runb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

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
* Binary sinks of equal 1 um / 16 um fingers, steered between the folding nodes. The fingers are
* large so the mid-scale step stays within a fifth of an LSB. A set bit pulls from fold1, which moves
* the output down. The half cell pulls from fold2 while half is high, half an LSB the other way.
XMd0 d0 ndac vss vss sg13_lv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; LSB finger, 7.9 nA
XMd1 d1 ndac vss vss sg13_lv_nmos w=2u l=16u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd2 d2 ndac vss vss sg13_lv_nmos w=4u l=16u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMd3 d3 ndac vss vss sg13_lv_nmos w=8u l=16u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMd4 d4 ndac vss vss sg13_lv_nmos w=16u l=16u ng=16 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMdh dh ndac dhm vss sg13_lv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; two fingers in series, half an LSB
XMdh2 dhm ndac vss vss sg13_lv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
.ends error_amp
