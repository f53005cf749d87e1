# binzero channel datasheet

binzero holds a column of sixteen ZBPS pixels within 1.5 mV of ground and direct-injects the selected
pixel's photocurrent into a 1 pF integrating capacitor, which ramps down from vdd over a 0.4 V swing.
An error amplifier with its input at ground drives the gate of a PMOS buffer whose source and n-well
sit on the capacitor (vint) and whose drain is the column. The amplifier's offset is trimmed by a
5-bit current DAC, whose code a successive-approximation search finds at test and the tester fuses.
Every figure here is a schematic figure from the runs named in the README.

## Pins

| Pin | Direction | Function |
|---|---|---|
| col | analog | column bus of the pixel array |
| vint | analog | integrating node, read by the next stage |
| cbot | analog | bottom plate of Cint, tied to vss at the macro's edge |
| iref | input | 100 nA reference current, opened by pd |
| pd | input | power-down: bias off, column clamped, gate held |
| tm | input | trim mode: column clamped, amplifier open loop, comparator powered |
| int_rst_n | input | integrator reset, low resets vint to vdd |
| clk | input | 1 MHz logic clock |
| rst_n | input | logic reset, asynchronous, low active |
| fuse[4:0] | input | fused trim code, used in operation |
| done | output | search finished, the tester copies the code onto the fuse pins |
| vdd, vss | supply | 1.08 V to 1.32 V |

## Operation

- Power-up and wake-up: while pd is high, run is low, the column is clamped to vss, the buffer gate
  is held at vint and the amplifier output is held at vdd. After pd falls the logic raises run two
  synchroniser clocks and four wake clocks later (5 to 6 us), and run releases clamp, hold and
  gate switch together.
- Operation: the code comes from the fuse pins. The column sits at the amplifier's trimmed offset
  and the buffer's source current discharges Cint at the photocurrent. The integration starts
  when int_rst_n rises.
- Trim: with tm high the column is clamped, the gate switch is open and the comparator reads the
  open-loop output. The search takes 102 clocks a bit from the MSB, with the half-step cell on,
  and raises done after about 525 us. When tm falls the code returns to the fuse pins and run
  rises after the wake count.

## Design values

| Item | Value |
|---|---|
| Cint | 1.00 pF cap_cmim (25.82 um square) |
| buffer | sg13_lv_pmos 0.22 um / 6 um, n-well on vint, gate from 0.10 V to vdd - 0.05 V |
| amplifier | hv PMOS input pair at ground, folded cascode (1 uA tail, 1.1 uA a branch), 2 uA CS stage |
| compensation | Cc 120 fF with a tracking NMOS (gate on vint) and a 50 kOhm rppd floor; Cz 1 pF into the folding node |
| trim DAC | 5 bits of 6 nA LSB fingers, 1.29 mV a step at tt (-23 mV to +18 mV), half-step cell in trim |
| select switch | sg13_lv_nmos 0.2 um / 0.13 um, driven from a rail that follows the NMOS threshold |
| supply | 7.23 uA at tt with the reference, 68 nA in power-down at ff_hot |

## Known limits of this revision

- At ff_hot and 50 pA the off select switches of the bypassed pixels take about as much current
  from the column as the photocurrent. The injected-current error there is about 100%.
- The loop's phase margin between 100 pA and 1 nA is 11 to 29 deg, and the column peaks at about
  24 mV at wake-up.
- 1 pA cannot be held at the top of the swing at ff_hot (``doc/devices.md``).
