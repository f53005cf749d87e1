# Buffer and pixel switch devices

These notes chose the devices for the first cut. Since then the buffer has become 0.15 um / 4 um with
a 0.15 um / 8 um replica beside it, and both row lines go low to -0.3 V (see the datasheet). The
tables below are kept as they were run.

The direct-injection buffer is an sg13_lv_pmos of W/L = 0.22 um / 6 um with its n-well on vint. Its gate must reach down to 0.10 V, not 0.15 V as planned, and its ceiling stays at vdd - 0.05 V. The select switch is an sg13_lv_nmos of 0.2 um / 0.13 um whose gate is driven from a select rail below vdd that follows the NMOS threshold (0.80 V at ff_hot, 0.90 V at tt, 1.00 V at ss_cold). The bypass switch is the same device at 0.5 um / 0.13 um with its gate driven to vdd. The integrator's reset is an sg13_hv_pmos of 1 um / 2 um.

The figures below come from the device benches dev_buffer and dev_select, run with `signoff sim` at the three corners on the schematic. Currents are in pA, Vsg in V and Ron in kOhm. The column is at 0 V in every run. The top of the swing is vint = vdd and the bottom is vint = vdd - 0.4 V.

## Direct-injection buffer

### What the gate window must hold

The two ends of the plan's window (binzero channel architecture, Headroom) are 50 pA at ff_hot with vint at the top and 50 nA at ss_cold with vint at the bottom. With the plan's gate range of 0.15 V to vdd - 0.05 V, Vsg must be at least 0.05 V at the top and at most 0.53 V at the ss_cold bottom. The loop rows at 1 pA also need 1 pA at the top.

| W/L (um) | vsg_50p top, ff_hot | vsg_50n bottom, ss_cold | vsg_1p top, tt | floor_ceil top, ff_hot | floor_ceil_gate top, ff_hot |
|---|---|---|---|---|---|
| 0.5 / 8 | 0.062 | 0.513 | 0.037 | 36.8 | 2.27 |
| 0.5 / 2 | 0.014 | 0.438 | unreachable | 125 | 2.27 |
| 1 / 4 | 0.016 | 0.437 | unreachable | 113 | 4.69 |
| 2 / 2 | unreachable | 0.387 | unreachable | 363 | 9.52 |
| 0.22 / 10 | 0.090 | 0.605 | 0.085 | 17.4 | 0.92 |
| 0.22 / 6 | 0.072 | 0.557 | 0.069 | 27.5 | 0.92 |
| 0.22 / 3 | 0.049 | 0.508 | 0.048 | 51.7 | 0.92 |

Each column is one run of dev_buffer on the schematic, at the corner named in its header. Unreachable means that no gate voltage between the rails brings the drain current to the target. floor_ceil is the drain current with the gate at vdd - 0.05 V, and floor_ceil_gate is its gate-to-drain tunnelling part.

### The floor at ff_hot

At the top of the swing at ff_hot the drain current never falls to 1 pA for any size. For the chosen 0.22 um / 6 um buffer it splits as follows (every part is a current into the column).

| Figure | Corner | Value | Run |
|---|---|---|---|
| floor_ceil_w022l6_top | ff_hot | 27.5 | dev_buffer ff_hot, schematic |
| floor_ceil_chan_w022l6_top | ff_hot | 25.9 | dev_buffer ff_hot, schematic |
| floor_ceil_gate_w022l6_top | ff_hot | 0.92 | dev_buffer ff_hot, schematic |
| floor_ceil_junc_w022l6_top | ff_hot | 0.41 | dev_buffer ff_hot, schematic |
| floor_ceil_gidl_w022l6_top | ff_hot | 0.28 | dev_buffer ff_hot, schematic |
| floor_vint_w022l6_top | ff_hot | 8.34 | dev_buffer ff_hot, schematic |
| floor_vint_chan_w022l6_top | ff_hot | 6.46 | dev_buffer ff_hot, schematic |
| floor_vint_gate_w022l6_top | ff_hot | 1.00 | dev_buffer ff_hot, schematic |
| floor_vint_junc_w022l6_top | ff_hot | 0.41 | dev_buffer ff_hot, schematic |
| floor_vint_gidl_w022l6_top | ff_hot | 0.47 | dev_buffer ff_hot, schematic |
| floor_min_w022l6_bottom | ff_hot | 1.04 | dev_buffer ff_hot, schematic |
| nwell_ceil_w022l6_top | ff_hot | 0.25 | dev_buffer ff_hot, schematic |
| floor_ceil_w022l6_top | tt | 0.63 | dev_buffer tt, schematic |
| floor_vint_w022l6_top | tt | 0.29 | dev_buffer tt, schematic |
| floor_ceil_w022l6_top | ss_cold | 0.041 | dev_buffer ss_cold, schematic |

At the ceiling the floor is channel current, because Vsg is still +0.05 V and the device conducts 83 mV a decade at 70 C. With the gate at vint (which at the top is vdd) the channel still passes 6.5 pA. The parts that do not flow through the channel (gate tunnelling to the drain overlap, the drain junction and GIDL) add up to 1.6 to 1.9 pA at W = 0.22 um and grow in proportion to W, so they alone exceed 1 pA. The least drain current at either end of the swing at ff_hot is 1.04 pA, at the bottom with the gate 0.17 V above vint.

The junction and GIDL currents come from the n-well, which is vint, so they are charge taken from Cint that does reach the column. They count as injected current if the ammeter is placed in the vint wire that feeds both the source and the well. The gate tunnelling is fed by the amplifier and the n-well's diode to the substrate (0.25 pA, for an estimated well of 1.4 um by 8.9 um) leaves Cint without reaching the column, so both are errors.

### Answer to the window question (DR-6)

The plan's window does not hold 1 pA at the top of the swing at ff_hot, and no buffer size or gate ceiling up to vdd changes that. A gate above vdd would cut the channel part, but the other parts still exceed 1 pA. We therefore expect the rows at 1 pA to be out of reach at ff_hot with this buffer. The lowest photocurrent that the loop can hold there is the floor at the ceiling, about 28 pA. At tt the chosen buffer holds 1 pA with Vsg = 0.069 V, inside the ceiling, and at ss_cold it needs 0.175 V.

The window holds 50 pA at the top and 50 nA at the bottom for 0.5 um / 8 um, with 12 mV to spare at the top and 17 mV at the bottom. We still do not use that size:

- Its gate tunnelling is 2.3 pA near its 50 pA point at ff_hot, which alone is 4.5% of the current.
- It cannot hold 1 pA at tt inside the ceiling (it needs Vsg = 0.037 V).

At 0.22 um the tunnelling falls to 0.92 pA, but narrow devices need more Vsg at ss_cold. A short 0.22 um device (3 um) fits the planned floor, but at ff_hot its 50 pA point lies on the ceiling and its floor there is 52 pA. A 6 um length puts the 50 pA point 22 mV inside the ceiling and lowers the floor to 27.5 pA. Its 50 nA point at the ss_cold bottom leaves the gate at 0.123 V, so the gate floor moves from 0.15 V to 0.10 V. At ss_cold the amplifier's NMOS output device stays saturated there, because 0.1 V is about four thermal voltages at 0 C. Raising the ceiling instead would leave the PMOS load of the second stage in triode at 70 C.

| Figure | Corner | Value | Run |
|---|---|---|---|
| vsg_50p_w022l6_top | ff_hot | 0.072 | dev_buffer ff_hot, schematic |
| vsg_1n_w022l6_top | ff_hot | 0.183 | dev_buffer ff_hot, schematic |
| vsg_50n_w022l6_top | ff_hot | 0.403 | dev_buffer ff_hot, schematic |
| vsg_100n_w022l6_top | ff_hot | 0.480 | dev_buffer ff_hot, schematic |
| vsg_1p_w022l6_top | tt | 0.069 | dev_buffer tt, schematic |
| vsg_50p_w022l6_top | tt | 0.196 | dev_buffer tt, schematic |
| vsg_50n_w022l6_bottom | tt | 0.489 | dev_buffer tt, schematic |
| vsg_100n_w022l6_top | tt | 0.560 | dev_buffer tt, schematic |
| vsg_1p_w022l6_top | ss_cold | 0.175 | dev_buffer ss_cold, schematic |
| vsg_50n_w022l6_bottom | ss_cold | 0.557 | dev_buffer ss_cold, schematic |
| vsg_100n_w022l6_top | ss_cold | 0.624 | dev_buffer ss_cold, schematic |

The 100 nA point at the ss_cold top leaves the gate at 0.46 V, far from either rail.

## Pixel switches

### Select switch (DR-7)

With its gate at vdd the select switch tunnels far more than the column can take. At ff_hot a 0.2 um switch passes 19.8 pA and a 0.15 um switch 9.0 pA, half into the column and half into the pixel, which in dc also drains into the column. Lowering the gate level cuts the current by about a factor of two for every 0.1 V, while Ron rises. On the bench's grid, the least gate current with Ron of 2.4 kOhm or less at ff_hot is 5.7 pA (1 um at 0.7 V, 2 um at 0.6 V). A scan outside the benches found wider switches at lower levels no better than about 2.2 pA at 2.4 kOhm (8 um at 0.4 V), and such a switch leaks far more when off. The 2.5 pA column budget and the 0.12 mV drop therefore cannot both be kept. We keep the current under 1 pA and accept the larger drop.

| Figure | Corner | Value | Run |
|---|---|---|---|
| ig_total_w02_v80 | ff_hot | 0.80 | dev_select ff_hot, schematic |
| ig_col_w02_v80 | ff_hot | 0.40 | dev_select ff_hot, schematic |
| ron_w02_v80 | ff_hot | 6.23 | dev_select ff_hot, schematic |
| ig_total_w02_vvdd | ff_hot | 19.8 | dev_select ff_hot, schematic |
| ron_w02_vvdd | ff_hot | 2.96 | dev_select ff_hot, schematic |
| ig_total_w02_v90 | tt | 0.32 | dev_select tt, schematic |
| ron_w02_v90 | tt | 5.59 | dev_select tt, schematic |
| ig_total_w02_v100 | ss_cold | 0.14 | dev_select ss_cold, schematic |
| ron_w02_v100 | ss_cold | 5.07 | dev_select ss_cold, schematic |
| ig_total_w05_v90 | ff_hot | 9.33 | dev_select ff_hot, schematic |
| ron_w05_v90 | ff_hot | 2.39 | dev_select ff_hot, schematic |
| ig_total_w1_v70 | ff_hot | 5.69 | dev_select ff_hot, schematic |
| ron_w1_v70 | ff_hot | 1.98 | dev_select ff_hot, schematic |

The chosen levels give a drop of 0.31 mV at ff_hot, 0.28 mV at tt and 0.25 mV at ss_cold at 50 nA, against 0.12 mV in the Vph budget. A fixed level cannot do this, because a level low enough for ff_hot (0.8 V) gives 11 kOhm at ss_cold. The select line driver is therefore a kit inverter supplied from its own rail, vsel. The row driver sits outside the channel, in the array. The testbenches make its rail with the fixture rowrail, three stacked lv NMOS diodes fed through an rppd, which follows the NMOS threshold. An operating-point run of that fixture alone at each corner, outside the project's benches, gave 0.89 V at tt, 0.98 V at ss_cold and 0.76 V at ff_hot.

The kit's binned models give the shortest devices much less gate current and off leakage than the longer ones (at ff_hot and 0.8 V, 0.2 um / 0.3 um tunnels 17.7 pA and 0.2 um / 0.5 um 41.9 pA). We therefore keep L at 0.13 um. We have not compared this with measured data.

### Off switches and unselected pixels

An off select switch sees the column on one side and a bypassed pixel on the other. Its leakage is linear in the voltage between them, and at ff_hot it is large.

| Figure | Corner | Value | Run |
|---|---|---|---|
| ioff_plus_w02 | ff_hot | 3.86 | dev_select ff_hot, schematic |
| ioff_minus_w02 | ff_hot | -4.03 | dev_select ff_hot, schematic |
| ioff_plus_w015 | ff_hot | 5.47 | dev_select ff_hot, schematic |
| ioff_plus_w05 | ff_hot | 5.75 | dev_select ff_hot, schematic |
| ioff_plus_w02l05 | ff_hot | 78.8 | dev_select ff_hot, schematic |
| unsel_vpix_mv | ff_hot | -0.139 mV | dev_select ff_hot, schematic |
| unsel_leak_zero | ff_hot | 0.37 | dev_select ff_hot, schematic |
| unsel_leak_plus | ff_hot | 4.23 | dev_select ff_hot, schematic |
| unsel_leak_minus | ff_hot | -3.66 | dev_select ff_hot, schematic |
| ioff_plus_w02 | tt | 0.063 | dev_select tt, schematic |
| unsel_leak_plus | tt | 0.070 | dev_select tt, schematic |
| unsel_leak_zero | tt | 0.0064 | dev_select tt, schematic |
| ioff_plus_w02 | ss_cold | 0.0003 | dev_select ss_cold, schematic |

ioff figures have the column 1.5 mV above (plus) or below (minus) the pixel. The unselected-pixel figures use the chosen pair with the bypass on at vdd and 100 nA of photocurrent, and the column at 0 V (zero) or 1.5 mV above or below ground. Positive currents leave the column.

At ff_hot fifteen unselected pixels draw 5.5 pA with the column exactly at ground, because each bypassed pixel sits 0.14 mV below it, and 63 pA with the column at +1.5 mV. The selected pixel's own bypass, off, adds about 3.8 pA per mV of Vph. Against a 2.5 pA budget of which the select switch takes 0.8 pA and the buffer 0.9 pA, the column and the bypassed pixels would have to stay within about 20 uV of each other. The 5% row at 50 pA therefore cannot be met at ff_hot with this pixel network. At tt the same network leaks about 1 pA at 1.5 mV and at ss_cold nothing that matters. Changing this needs the architecture to change, for example by holding the bypass line at the column's own potential rather than at vss, or by taking the off select gates below ground. Neither has been simulated.

### Bypass switch

The bypass switch is driven to vdd. Its gate current flows into its own pixel and on to vss, never onto the column. At 0.5 um its Ron is 1.39 kOhm at ff_hot, 1.48 kOhm at tt and 1.90 kOhm at ss_cold (ron_w05_vvdd, dev_select at each corner, schematic), which puts a pixel bypassed at 100 nA 0.14 to 0.19 mV below ground. A wider bypass lowers that offset but leaks more when it is the off bypass of the selected pixel, and 0.5 um is near the balance at ff_hot.

## Blocks

| Block | Device or load | Size | Reason |
|---|---|---|---|
| pixel | select, sg13_lv_nmos | 0.2 um / 0.13 um | least off leakage, gate current under 1 pA at the select level |
| pixel | bypass, sg13_lv_nmos | 0.5 um / 0.13 um | small drop at 100 nA for the unselected select switches |
| pixel | pix, sel and byp wires | 1 fF, 4 fF, 4 fF | local node, one 20 um pitch of each row line |
| pixel_column | column bus | 64 fF | 16 pixels at 20 um pitch, 320 um at about 0.2 fF/um |
| integrator | Cint, cap_cmim | 25.82 um by 25.82 um | 1.00 pF at 1.5 fF/um2, bottom plate on the pin cbot |
| integrator | reset, sg13_hv_pmos | 1 um / 2 um | see below |
| integrator | vint wire | 10 fF | Cint to the buffer and the reset |

The reset's off leakage into vint at ff_hot and its reset time at ss_cold trade one for one. In a scan outside the benches over sizes from 0.3 um / 1 um to 3 um / 6 um their product stayed between 0.27 and 0.65 pA us, lowest for the longer devices, so a leakage far below 1 pA and a reset well under 1 us cannot both be had. With 1 um / 2 um the leakage is 0.39 pA with vint at the bottom of the swing and much less near the top, where the low-light readings sit. The reset takes vint from vdd - 0.4 V to within 4 mV of vdd in 0.34 us at ff_hot, 0.48 us at tt and 0.85 us at ss_cold, counted from the start of the rst_n edge. These block figures come from a plain deck that includes the blocks and the kit's corner libraries directly. No bench in the project repeats them yet.

The same deck held a pixel_column at 0 V with the selected pixel at 50 pA and the other fifteen at 100 nA, with the select level as chosen. The current into the column was 54.7 pA at ff_hot, 49.8 pA at tt and 49.9 pA at ss_cold, which agrees with the switch figures above. The same deck read Cint from a 1 nA ramp as 0.914 pF at ff_hot, 1.015 pF at tt and 1.116 pF at ss_cold, wire load included.

## Not run

- The 1 pA conclusion rests on dc device figures. The channel benches (loop, inject) repeat it in closed loop.
- Only the three signoff corners. The crossings (slow and cold, fast and hot at low supply) have not been run for these devices.
- The select rail is a testbench fixture. The array's own row-driver rail is not designed.
- The buffer's n-well size and every wire load are estimates, because nothing is drawn.
- The block checks of the integrator and the pixel column were done outside the benches.
