# binzero channel datasheet

binzero holds a column of sixteen ZBPS pixels within 1.5 mV of ground and direct-injects the selected
pixel's photocurrent into a 1 pF integrating capacitor, which ramps down from vdd over a 0.4 V swing.
An error amplifier with its input at ground drives the gate of a PMOS buffer whose source and n-well
sit on the capacitor (vint) and whose drain is the column. The amplifier's offset is trimmed by a
5-bit current DAC, whose code a successive-approximation search finds at test and the tester fuses.
The figures here come from the runs named in the README, and each says whether it is a schematic or
an extracted-layout figure.

## Pins

| Pin | Direction | Function |
|---|---|---|
| col | analog | column bus of the pixel array |
| vint | analog | integrating node, read by the next stage |
| cbot | analog | bottom plate of Cint, tied to vss at the macro's edge |
| iref | input | 100 nA reference current, opened by pd |
| pd | input | power-down: bias off, column clamped, gate held at vdd |
| tm | input | trim mode: column clamped, amplifier open loop, comparator powered |
| int_rst_n | input | integrator reset, low resets vint to vdd |
| clk | input | 1 MHz logic clock |
| rst_n | input | logic reset, asynchronous, low active |
| fuse[4:0] | input | fused trim code, used in operation |
| done | output | search finished, the tester copies the code onto the fuse pins |
| vdd, vss | supply | 1.08 V to 1.32 V |

## Row lines of the pixel array

The row drivers belong to the array, but the channel's leakage figures hold only with these levels.
Both lines go below ground when low, so the drivers' NMOS must sit in an isolated p-well (nBuLay)
with a -0.3 V rail that sinks a few nA per line at ff_hot.

| Line | High | Low |
|---|---|---|
| sel (select switch, sg13_lv_nmos 0.2 um / 0.13 um) | rail three NMOS thresholds high: 0.89 V at tt, 0.98 V at ss_cold, 0.76 V at ff_hot | -0.3 V |
| byp (bypass switch, sg13_lv_nmos 0.5 um / 0.13 um) | vdd | -0.3 V |

A select line at vdd makes the selected switch tunnel about 20 pA into the column. A low level of
0 V lets the fifteen off select switches and the bypasses pass about 70 pA at ff_hot, more than the
50 pA signal. At -0.3 V an off switch leaks 0.03 pA at +1.5 mV at ff_hot.

## Row timing

- pd is high between rows. While pd is high, run is low, the column is clamped to vss, the buffer
  gate is held at vdd and the amplifier output is preset to vdd.
- int_rst_n falls only while pd is high, and stays low through wake-up, so the wake-up current
  flows in the reset switch and not into Cint.
- After pd falls the logic raises run two synchroniser clocks and four wake clocks later (5 to
  6 us), and run releases clamp, hold and gate switch together. The loop has settled 23 to 25 us
  after pd falls at 1 nA.
- int_rst_n rises to start integration, at least 30 us after pd falls. The column must not be
  disturbed by a reset while the loop runs.
- A step of light from 50 nA to 50 pA inside a row settles to 1% within 300 us.

## Trim

With tm high the column is clamped, the gate switch is open and the comparator reads the open-loop
output. The search takes 102 clocks a bit from the MSB, with the half-step cell on, and raises done
after about 525 us at 1 MHz. The tester then copies the code onto the fuse pins. When tm falls the
code returns to the fuse pins and run rises after the wake count. The search at 1 MHz finds the same
code as a search at 500 kHz on all 30 sample and corner runs (Known limits). Before the first
search the fuse pins read code 0, which puts the column about 22 mV high.

The step is 1.25 mV near 27 C and follows absolute temperature, as gm1 of the input pair does. On
the thirty trimmed samples it is 0.92 to 1.25 mV at ss_cold, 1.06 to 1.40 mV at tt and 1.33 to
1.66 mV at ff_hot, so 31 steps cover at least +/-14.2 mV. The untrimmed offset of those samples lies
within -6.0 to +5.9 mV (3.4 mV rms).

## Design values

| Item | Value |
|---|---|
| Cint | 1.00 pF cap_cmim (25.82 um square), reset to vdd by an sg13_hv_pmos |
| buffer | sg13_lv_pmos 0.15 um / 4 um, n-well on vint, with a 0.15 um / 8 um replica carrying a third of the photocurrent back to the column |
| amplifier | sg13_hv_pmos input pair at ground (16 um / 1 um a side), folded cascode (1.2 uA tail, sinks of 12 um / 2 um a side on their own diode), PMOS common-source stage at 1.8 uA |
| compensation | Cc 120 fF in series with Rs, a 0.5 um / 510 um rhigh (1.65 MOhm at tt, 1.12 at ff_hot, 2.2 at ss_cold), and a tracking PMOS (1 um / 1 um) at Vds = 0, whose resistance falls as 1/Iph down to a floor near 150 MOhm; Cz 2 pF from the column to vss |
| column sink | anti-windup clamp on o1, mirrored at 0.8 into an sg13_hv_nmos sink on the column, with a dead zone of 3 nA of clamp current (a 0.15 um / 60 um NMOS) |
| bias decoupling | 1 pF cap_cmim from nbias and from ncas to vss inside the amplifier |
| trim DAC | 5 bits of 1 um / 16 um fingers, 7.9 nA a unit at tt, half-step cell in trim |
| column clamp | sg13_hv_nmos 1 um / 0.45 um, on while run is low |

## Known limits of this revision

- Every channel figure comes from the drawn error amplifier's extracted netlist (capacitance only),
  with the other blocks as schematics.
- The trim range is about +/-20 mV at tt. Its step follows gm1, so at ss_cold the range is +/-14.2
  to +/-19.4 mV on the samples, which still covers their offsets with at least nine codes (9.1 mV,
  ss_cold sample 7) to spare.
- A search decision with less than about 0.15 mV of overdrive is not always settled within its
  100 clocks at 1 MHz when the output starts from a rail (Design failures, under a search decision
  near a step boundary). On the thirty samples of this revision the 1 MHz and 500 kHz searches
  agree, and the residual lies within -0.48 to +0.41 steps.
- On samples left below ground by the search the clamp charges the column sink's gate at the
  release, and the wake-up lasts until Mdz has discharged it: 30.5 to 31.7 us on four of the thirty
  trimmed samples (tt sample 5, ss_cold samples 1, 3 and 7), against 30 us (wake_samples is open).
- The second stage's own loop through Rs, Cc and the tracking PMOS has a resonance near 4 MHz, which
  sets the loop's margin against mismatch at ss_cold. Rs and the buffer are sized against it, and a
  60 fF capacitor at m made it oscillate on ss_cold samples and was removed, which leaves 40.0 to
  44.0 deg at 10 to 30 nA at ff_hot. On one of five ss_cold samples of the loop bench the resonance
  still lifts the loop gain above 0 dB at 100 nA at the top of the swing: the crossover moves to
  4.5 MHz with 14.3 deg. The other four hold 45.4 deg or more at 100 nA.
- |Vph| at 50 nA reaches 1.56 and 1.53 mV on the two trimmed samples that the search left nearest
  half a step off (tt sample 6 and ss_cold sample 1, -0.48 and -0.45 steps).
- The whole channel's 1% step at 1 nA gives no settling figure: 300 us after the step the current
  sits 1.3 to 1.9 pA away from the current before the step plus the step, against a band of 1 pA.
- 1 pA is held at the tt and ss_cold corners only (51.2 and 55.4 deg). pm_1p is also missed on the
  fast process at every supply and temperature, on the typical process at 70 C and on the slow
  process at 1.32 V and 70 C. There, at the top of the swing, the buffer at Vsg = 0 (12.2 pA at
  ff_hot) and the drain junctions of the buffer and its replica inject more than the photocurrent, so
  the column sink holds the column instead of the loop and there is no unity crossing. Lower in the
  swing the margin falls to 13.0 deg on the fast process at 1.32 V and 0 C and to 43.3 and 39.0 deg
  on the typical process at 1.08 and 1.32 V and 70 C. The current error at 1 pA is large at ff_hot.
- idd_pd (89.3 nA at ff_hot) is the analog channel alone. The trim and wake logic stays powered
  through power-down, and its leakage at ff_hot is not yet in that figure and by itself exceeds the
  100 nA limit.
- ierr_50p and ierr_50n are the charge on Cint from vint 20 mV below vdd to the bottom of the 0.4 V
  swing against the photocurrent times that time, so the reset switch's pedestal is left out. They
  also leave out the buffer's n-well junction to the substrate, both its leakage and its capacitance,
  which takes a share of the ramp current from Cint.
- The least phase margin over the photocurrent sweep is 38.1 deg at tt and 21.8 at ss_cold (30 to
  100 pA, top of the swing), because the tracking resistance falls as 1/Iph where the margin asks for
  Iph^-1/2, and because the 60 um floor device Mz2 acts as a distributed RC line there.
- The loop is sensitive to the series resistance Rs, a rhigh that spreads from 1.12 MOhm at ff_hot to
  2.2 MOhm at ss_cold. Its zero lies near the crossover at 100 nA on the fast process, where the
  margin is 47.1 deg at ff_hot and 44.8 deg at 1.08 V and 70 C with vint at the bottom of the swing
  (46.8 deg at the top). The bias currents, and gm1 with them, are about 10 % lower at 1.08 V than
  at 1.32 V, because the kit's NMOS mirrors pass more current at a higher drain voltage.
- Settling after a 50 nA to 50 pA step is 226 to 241 us, so the 100 us stretch goal is missed. The
  last part of the settling is the sink's slow removal of the charge left by the step and the
  integrator-like tail of the loop at 50 pA, whose crossover lies near 50 kHz.
- The current error at 1 pA (a stretch goal) is set by leakage into and out of the column: gate
  tunnelling of the buffer and replica at the top of the swing, the off switches and the clamp.
