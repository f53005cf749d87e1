# Design failures

Each entry is a failure met while building the channel, with its cause and fix.
All runs are schematic runs at tt unless a corner is named.

## Trim DAC steps uneven
- Seen: steps of 1.75 mV and a carry from code 15 to 16 of 9.3 mV (5 LSB).
- Cause: the unit sinks were mirrored from a 1 um long reference, and the binary bits were scaled
  in width. Threshold shifts with length and with width (narrow-width effect) broke the ratios.
- Fix: a DAC bias leg of the same length as the units, and every bit built of equal 0.5 um fingers.

## Supply current over the limit
- Seen: 10.6 uA at tt against 8 uA.
- Cause: the 0.5 um wide bias diodes sit at another threshold than the wide mirror devices, so
  the tail, folding sinks and second stage drew 1.5 to 1.8 times their planned current.
- Fix: every mirror device is built of fingers as wide as its diode; second stage set to 2 uA.

## Gate tunnelling of the input pair onto the column
- Seen: the column input of the amplifier passed 2.2 pA at tt and 11 pA at ff_hot, more than the
  whole 2.5 pA budget, and 1 pA could not be held at any corner.
- Cause: the thin-oxide PMOS input, inverted with its gate at 0 V, tunnels from the channel.
- Fix: the input pair is sg13_hv_pmos. Its gate current is below the simulator's resolution.

## Buffer well diode
- Seen: vint fell at 74 nA with the buffer off.
- Cause: the n-well diode was wired with its terminals swapped, so it was forward biased.
- Fix: terminals corrected. The diode (ddnwpsub) then had to move from the injector into
  channel, because the sign-off cell reader does not take that kit device inside a cell.

## Preset written as NAND
- Seen: the amplifier output was not held at vdd before run rose.
- Cause: the preset gate had its PMOS in parallel and its NMOS in series.
- Fix: rewritten as NOR of run and tm.

## Trim search drove the code to 0
- Seen: the search cleared every bit and left the column at +27 mV at 1 nA.
- Cause: a larger code raises the output at a grounded input, the opposite of the sign assumed
  when the comparator was drawn.
- Fix: trim_cmp gives cmp high while the output sits low, so the search keeps a bit whose output
  is still low.

## Near-zero phase margin between 10 pA and 10 nA
- Seen: 1 to 4 deg at 100 pA and 1 nA with a fixed Rz, and negative margins after the second
  stage was cut to 2 uA.
- Cause: above gm_b/Cint both the Miller amplifier and the buffer with the column are integrators,
  and a fixed Rz zero sits below the crossover over only about one decade of photocurrent.
- Fix: the nulling resistance is an NMOS with its gate on vint and its channel at the buffer gate.
  It sees the buffer's own Vsg, so its conductance and the zero follow the photocurrent. Cz was
  raised to 1 pF. The margin is still 15 deg at 1 nA (listed).

## Oscillation at 16 MHz at 100 nA
- Seen: the column rang at 16 MHz in a transient at 100 nA, and the Tian loop gain rose above
  0 dB again past the first crossover.
- Cause: the current of Cz reaches o1 and sees the nulling resistance at high frequency, so the
  loop gain levels off at Cz Rz gm_b / Ccol, above 1 with a 0.6 MOhm rppd floor.
- Fix: the rppd floor is 50 kOhm, and the tracking device was made four times as conductive
  (0.6 um / 1.75 um). The loop bench now judges every unity crossing, not only the first.

## Oscillation at 5 MHz in trim mode
- Seen: during the search the column rang by 3 mV and the output by 0.6 V, and the simulation
  slowed to 20,000 timepoints in 50 us.
- Cause: with vint held at vdd and the output near mid-rail, the tracking device is off, which
  leaves the open-loop amplifier without compensation.
- Fix: a transmission gate shorts the tracking device while tm is high.

## Co-simulated benches too slow
- Seen: 100 us of the channel bench took 104 s, 175 timepoints a clock cycle.
- Cause: the 1 MHz clock through two kit inverters and a bridge.
- Fix: the clock reaches only the logic, so the testbench makes it in the digital domain (7 s per
  100 us). The tester stops it once run is up in the millisecond benches.
- Seen again: the clean-clone CI runs took 35 to 38 minutes, most of it in the thirty trimmed runs.
  A copy of one trimmed run took 260 s over its first 280 us, the search at 2 MHz, against 52 s over
  the same stretch at 1 MHz and 41 s at 500 kHz. Most of the 2 MHz search's timepoints came in bursts
  of tens to hundreds between two clock edges where no saved node moved, and a second run of the
  same stretch saving every node had no burst at the largest one, so they belong to the step control
  and not to the circuit.
- Fix: trimmed checks the 1 MHz search against one at 500 kHz instead of 2 MHz, and wake searches at
  1 MHz. The full runs on this revision took 21 to 24 minutes on 8 cores (39 before), and the clean-clone CI
  runs took 24 minutes before the Mdz change (next entries) and 26 after it.

## Timestep too small at trim exit
- Seen: now and then one trimmed or inject run in thirty stopped at a clock edge, mostly the one
  that raises run (timestep 1e-18 s). With the buffer's well diode (ddnwpsub) in the netlist, other
  runs stopped inside that diode.
- Cause: the co-simulated logic answered 1 ns after its clock and cannot step back when ngspice
  rejects a timepoint across that edge. The kit's deep n-well diode model is stiff in transient.
- Fix: the logic answers 10 ns after its inputs (d_cosim delay) and its output bridges ramp in
  20 ns ahead of the kit inverters. No run stalled in the last whole sign-off run. The well diode is
  left out of the netlist and its leakage counted by hand (listed). The delay and the ramps only
  hid the fault and are undone (see "Logic ahead of ngspice at trim exit").

## Settling measured at an untrimmed offset
- Seen: settle ran with a fixed code, which leaves the column about 9 mV off at ff_hot, where the
  off select switches turn that into tens of pA.
- Cause: the bench skipped the trim search to save time.
- Fix: settle runs the search first, like trimmed, inject, wake and channel.

## Select line at vdd
- Seen: 20 pA of gate current from the selected switch at ff_hot (``doc/devices.md``).
- Fix: the row driver runs from a rail three NMOS thresholds high (0.76 to 0.98 V).

## Copy of the photocurrent fed the column
- Seen: with thin-oxide copy devices the buffer was off at 1 pA, the gate sat at its rail and the
  column stood 1.4 mV high (schematic, loop sweep at tt).
- Cause: the copies' gate-drain tunnelling flowed into the replica's diode node and on into the column.
  An lv NMOS also passes 0.4 nA (tt) to 9 nA (ff_hot) at Vgs = 0, which set a floor on the copy.
- Fix: the replica's diode and the copy are sg13_hv_nmos, and the copy is cascoded so its drain sits
  level with the diode's. The two copies also differed by 25 % before the cascode, from DIBL.

## Long rppd in series with Cc
- Seen: with the 1.3 MOhm rppd between Cc and o1 the crossover at 100 nA moved to 6.6 MHz and the
  margin went negative.
- Cause: the rppd's own 90 aF/um2 to the substrate takes Cc's current to ground above a few MHz, so
  the Miller loop stops working there.
- Fix: Rs sits between Cc and the output, where its capacitance loads a low-impedance node, and is
  1.0 MOhm.

## Floor current from a long lv NMOS
- Seen: a 0.15 um / 100 um NMOS on nbias gave 3 nA where 300 pA was meant, and its current moved by a
  large factor between corners.
- Fix: the floor of the nulling resistance is a separate pair (Mr2 at 65 nA, Mz2 at 1/270 of its
  W/L) hung from the replica of o1.

## Fast copy path unstable
- Seen: with a short replica (two thirds of the current) and 0.5 um copy devices the loop lost all
  margin from 50 pA to 1 nA (to -38 deg at tt).
- Cause: two thirds of the plant's current then passed the replica node's pole, and the short
  thick-oxide copy did not match its diode.
- Fix: back to a replica of a third and 1 um devices.

## Relaxation cycle after wake-up
- Seen: after wake-up at 1 nA the buffer current jumped between 0 and 4 to 40 nA every 4 to 6 us and
  never settled, at tt and ss_cold, although the loop was stable from its operating point.
- Cause: Mz, at Vds = 0, can only pass about the copy current. A larger transient current through Cc
  saturated it, the Miller loop opened, o1 slewed 0.3 V and the output railed. Once capture began,
  the tracking node followed the ripple of the buffer current and closed a second loop through Rz.
- Tried without success: a capacitor on the tracking node alone (100 fF and 1 pF), pulling the
  tracking node low while o1 is clamped, a lower floor on Rz, the first cut's 0.2 to 1 pF path from
  the column into fold2, and removing the replica, the clamp or the sink.
- Fix: a diode-connected PMOS from n1 to o1 carries the transient, and 1 pF on the tracking node
  slows it. Wake-up at 1 nA and the 50 nA to 50 pA step then settle at all three corners.

## Clamp device on o1
- Seen: 10 to 300 pA lost up to 15 deg at ss_cold after the anti-windup clamp was added.
- Cause: its gate and source capacitance at o1 lowers what the second stage's local loop can reach.
- Fix: the clamp is a 0.3 um / 0.45 um sg13_hv_nmos. The loss is only partly recovered (listed).

## Logic ahead of ngspice at trim exit
- Seen: "XSPICE time is behind vtime" in 18 of 20 trimmed runs (10 samples at tt and ff_hot), at
  the clock edges that raise done (523.5 us), drop half (562.5 us) and raise run (565.5 us).
- Cause: no timepoint fell on the digital clock's edges. d_cosim runs the logic up to each accepted
  timepoint, so an output edge inside a step made ngspice retract it and step again, about 1 us at
  first order once the amplifier is quiet. When that step failed the error test, ngspice landed
  before an edge the logic could not undo, and replayed clock edges reached the logic twice.
- Fix: a flip-flop in ctrl_cosim toggles 2 ps after each rising clock edge and its bridge sets a
  breakpoint there. The logic answers in 1 ns (kit flip-flop 0.2 to 0.6 ns) and ramps in 1 ns.
- Evidence: no message in the same 20 runs, no retracted step in traced ones, the same code in
  every sample, other figures within 0.02 mV, about 40% more timepoints.

## Trim step larger than its LSB
- Seen: trim steps of 1.06 to 2.08 mV across codes and samples where 1.25 mV was meant, and
  vph_50n up to 2.58 mV (ss_cold sample 6) because a residual of up to 0.71 step added to the
  ramp and switch drops.
- Cause: the 0.5 um fingers of 4 um length were short enough that their mismatch (about 10% a
  finger) showed as DNL, and the bias diode of 16 fingers gave 6.3 nA units, a 1.54 mV step.
- Fix: every DAC finger is 1 um / 16 um and the bias diode has 21 of them, so the unit is 4.9 nA.
  On ten samples a corner the step is 1.07 to 1.39 mV at tt, 0.93 to 1.24 at ss_cold and 1.35 to
  1.66 at ff_hot, the residual -0.43 to +0.48 steps and vph_50n at most 1.41 mV.

## Phase margin in the middle decades (pm_sweep)
- Seen: the least margin over the sweep was 44.0 deg at tt (100 pA, top of the swing), 27.5 deg
  at ss_cold (30 to 100 pA, top) and 0 at ff_hot, where the bottom of the swing has no operating
  point at 1 pA (leakage exceeds the photocurrent). The least margin at ff_hot among the points
  with an operating point is 33.7 deg (3 pA, bottom).
- Cause: the tracking resistance falls as 1/Iph, where the margin bound asks for Iph^-1/2 (see
  the loop's equations beside the loop bench). In the decades where neither the floor nor Rs
  dominates, the zero overshoots the crossover on one side of the decade and undershoots it on
  the other. The second stage's local loop through o1 then takes the rest: the margin there is
  about atan(wc*Rz*Cc) - atan(wc*Rz*C_o1).
- Attempt 1: the first cut's tracking NMOS with its gate on vint gave 15.5 deg at tt.
- Attempt 2: a PMOS at Vds = 0 driven by a copy of the photocurrent, with a floor pair, gave the
  figures above.
- Attempt 3: a floor of 300 MOhm instead of 150 raised the 1 pA margin at tt and lowered the
  30 to 100 pA margin at ss_cold.
- Attempt 4: the second stage's driver M11 at 4 and 6 um (worse everywhere), 12 um (41.3 deg at
  tt, 34.7 at ss_cold), 16 um (35.0 at tt, 40.5 at ss_cold) and 1 um long (worse); Cc of 10 um
  side instead of 8.94 (44.7 at tt, 27.7 at ss_cold).
- Attempt 5: the tracking PMOS Mz at 0.56, 0.84, 1.0 and 1.4 um wide instead of 0.7 um. At 1.0 um
  the least margin is 48.9 deg at tt and 32.3 at ss_cold, with pm_100n at ff_hot 49.6 instead of
  51.9. 1.4 um gained at ss_cold (37.8) but lost at tt (43.4) and at 100 nA, ff_hot (47.9). With Mz at 1.0 um the
  wake-up on ff_hot sample 1 took 30.4 us, so Mz stays 0.7 um. A shorter Rs (0.8 MOhm) cost pm_100n
  at ff_hot (43.4 deg).
- Attempt 6: Rs as a 1.55 MOhm rhigh with 60 fF at m, Mz at 1.0 um, and 1 pF on
  nbias and ncas (entries below). On the schematic the least margin is 51.7 deg at tt and 33.7 at
  ss_cold (10 to 100 pA, top); on the extracted amplifier 34.2 at tt (100 pA, top), -12.2 at
  ss_cold (30 nA, top) and 0 at ff_hot.
- Attempt 7 (this revision): M12 drawn as its schematic's 0.5 um fingers, n1 shortened, no Cm and a
  1.8 MOhm Rs (entries below). On the extracted amplifier the least margin is 39.0 deg at tt
  (100 pA, top), 23.9 at ss_cold (30 pA, top) and 0 at ff_hot, and from 1 to 100 nA it is at least
  50.4 at tt, 52.1 at ss_cold and 39.0 at ff_hot (10 nA, bottom). From 10 to 300 pA the 60 um Mz2
  acts as a distributed RC line rather than a resistor: an ideal 150 MOhm in its place gives 63 deg
  at 10 and 100 pA on the ss_cold schematic, against 39.6 and 38.7. A short floor device driven by
  its own diode and a 50 um current source lifted ss_cold to 54 deg and more but lost up to
  36 deg at tt (3 pA, bottom) and 29 at ff_hot (100 pA, bottom), because its weak-inversion floor spreads
  with the corners (schematic).
- Not fixed: all three corners stay listed on the extracted amplifier. A square-root tracking law
  (the copy through a diode pair in series, or a second-stage current that follows the
  photocurrent) and the drawn amplifier's inner wiring are the next steps.

## Nulling resistance spread along its length
- Seen: the first drawn amplifier, DRC- and LVS-clean, gave pm_100n of -46.5 deg at tt, -61.5 at
  ss_cold and 43.9 at ff_hot on its extracted netlist, against 58 deg on the schematic.
- Cause: Rs, a 0.5 um / 2000 um rppd, carries about 90 fF of area capacitance. The kit's model
  lumps it at the two ends, so the schematic sees 45 fF at m, which happens to help. Drawn as twenty
  segments, the capacitance is spread along 1 MOhm and takes Cc's current to ground before it
  reaches out (-34 deg at tt with every wire capacitance removed; 60 deg with Rs lumped again).
  The wiring cost about 17 deg more.
- Fix: Rs is rhigh (1360 ohm/sq), 0.5 um / 480 um, drawn as six straight 80 um segments, with a
  60 fF MIM (Cm) from m to vss, and Mz at 1.0 um. On the schematic pm_100n was 58.6 deg at tt, 57.5
  at ss_cold and 53.0 at ff_hot; drawn and extracted, 56.0, 50.8 and 48.6 (`signoff sim
  signoff/error_amp.toml loop`, extracted layout). A first try with this Rs was dropped because ngspice
  stopped at the pd edge; that stall came from the Mdz stack (last entry), not from rhigh alone.
- Cost: rhigh spreads from 1.05 MOhm (bcs, 70 C) to 2.0 MOhm (wcs, 0 C), and at the top of that
  range the loop gain comes back above 0 dB at 10 nA, top of the swing (pm_sweep, listed).

## Timestep too small in trimmed with a wake-up row
- Seen: with trimmed rebuilt block by block (the reset switch on its own supply) and a wake-up at
  1 nA added at its end, half of the thirty runs stopped with timestep too small at 10.0006 us, the
  fall of pd.
- Cause: that revision carried the ten-piece Mdz stack of the first layout; see the next entry.
- Fix: with Mdz as one device (next entry), trimmed carries the wake-up row again and wake_samples
  is read there, which spares thirty runs of wake with their own searches.

## Timestep too small at the pd edge after the layout merge
- Seen: in a clean-clone run of the whole sign-off, with the rppd Rs and Mz at 0.7 um, trimmed (14 of
  30 runs), inject, settle and supply stopped with timestep too small at the fall of pd (10.0006 us,
  2.0003 us in supply). The same benches ran through on the same circuit before the layout merge.
- Cause: the merge split Mdz into ten 0.15 um / 100 um pieces in series. The nine inner nodes of the
  stack carry about 0.4 nA and almost no capacitance, and they float while pd is high. The stall
  comes and goes with small changes: supply at ff_hot with the rhigh Rs stops at 2.0003 us with the
  ten-piece stack and runs through with Mdz as one device or as two, four or five pieces; with the
  rppd Rs it runs through with ten. inject at ff_hot on the extracted amplifier stops at 10.0006 us
  with the stack and runs through with one device.
- Tried: (1) Mdz as one 0.15 um / 1000 um device whose channel is folded into ten rows under one
  poly sheet: it extracts as one device and matches in LVS, but the kit's DRC forbids bent gates on
  active (Gat.f), and one straight 1000 um device would be wider than the whole amplifier.
  (2) ngspice's rshunt at 1e15 ohm on every node: inject at ff_hot still stops at 10.0006 us.
- Fix: Mdz is one 0.15 um / 100 um device. It sinks 3.05, 3.16 and 2.97 nA at tt, ss_cold and ff_hot
  (0.3 V on its drain, an operating-point deck of the bias generator and the device alone), against
  0.40, 0.52 and 0.29 nA for the 1000 um device. Two entries below cover what the shorter device
  changed.

## Column sink started late after Mdz was shortened
- Seen: with Mdz at 0.15 um / 100 um and the sink mirror unchanged, settle rose from 139 to 287 us at
  tt, and channel_step gave no figure (the current 50 us after wake-up was still 1.9 pA off), on the
  extracted amplifier (`signoff sim signoff/binzero.toml trimmed wake inject loop settle supply channel -j 8 --samples 2`).
- Cause: Mdz's 3 nA at Ds, with Paw2 at 1/5 of Paw, is a dead zone of 15 nA of clamp current instead
  of 2 nA, so the sink removes the charge of a step or a wake-up later and more weakly.
- Fix: Paw2 is 1.5 times Paw and Ds 7.5 times larger (7.5 um / 1 um), so the dead zone is 2 nA of
  clamp current again and the sink still carries 0.8 of it. On the schematic: settle 127, 225 and
  120 us at tt, ss_cold and ff_hot, channel_step 2.4, 2.1 and 2.8 us.

## Bias nodes following the output
- Seen: on the extracted amplifier with the 100 um Mdz, pm_100n fell to 44.7 deg at ss_cold (51.8 with
  the 1000 um device), and the loop gain came back above 0 dB at 10 and 30 nA at the top of the
  swing: -36 deg at tt and -48 at ss_cold. vph_50n reached 2.9 mV on one ss_cold sample.
- Cause: nbias and ncas are diode nodes of a few hundred kOhm. The output's swing reaches nbias
  through M12's gate-drain capacitance and ncas through the cascodes, so the folding sinks and
  cascodes follow the output. The 1000 um Mdz had put about 1 pF of gate on nbias by accident.
  Copies of the loop deck with a capacitor added on one node at a time (ss_cold, extracted): 1 pF on
  nbias gave 52.9 deg at 100 nA and -18.7 at 10 nA top; 2 pF on nbias -14.1; nbias and pbias -10.0;
  nbias and pcas -19.8; nbias and ncas -3.4.
- Fix: 1 pF MIM capacitors from nbias and from ncas to vss inside the amplifier. On the schematic
  pm_100n is 59.0, 58.3 and 53.3 deg, and pm_sweep 51.7 at tt, 33.7 at ss_cold (10 to 100 pA, top)
  and 0 at ff_hot (no operating point at 1 to 10 pA); wake is 20.8, 20.2 and 26.0 us.

## Column and sink gate beside switching lines
- Seen: on the extracted amplifier the column peak at trim exit was 2.5 mV against 0.31 on the
  schematic, settle was 292 us at tt against 127, and channel_step gave no figure.
- Cause: the extracted netlist put 8.7 fF between col and preset (neighbouring Metal3 lanes),
  4.2 fF between col and half, 15 fF between col and x2, and 9.3 fF between the sink's gate ds and
  c0b (neighbouring tracks in the top channel). preset swings 1.2 V at trim exit, onto 2.1 pF of
  column; each code step kicked ds and with it the sink.
- Fix: col and ds moved beside vdd and vss, with empty slots, in the lanes and in each channel.
  Afterwards (`signoff sim signoff/binzero.toml settle channel wake supply loop -j 8`, extracted):
  column peak at trim exit 0.34 mV at tt, settle 137, 152 and 135 us, channel_step 2.4 to 3.0 us.

## Loop margin at 1 to 3 nA at ss_cold on the extracted amplifier
- Seen: with the lanes fixed, the extracted loop at ss_cold held 28.8 deg at 1 nA, top of the swing,
  against 71.4 on the schematic, the loop gain came back above 0 dB at 10 and 30 nA (top), and wake
  at ss_cold was 32.0 us.
- Analysis: copies of the ss_cold loop deck at 1 nA and 10 nA, top of the swing, with the schematic's
  devices swapped one group at a time for their extracted fingers (every extracted capacitance
  removed). Only M12 moved the margin: 47.7 deg at 1 nA with its extracted fingers, 71.4 with the
  schematic's. The schematic draws M12 as sixteen 0.5 um fingers, like its replica Mbl, and the
  layout had four 2 um fingers. LVS merges parallel fingers, so it passed. The narrow fingers
  carry less current for the same W/L, so with the wide ones o1 sat 9 mV below its replica o1r
  instead of 5 mV above it. Mz's gate hangs a diode drop below o1r, so those 14 mV raised Mz's
  resistance 1.5 times and pushed the crossover towards the second stage's pole.
- Analysis, second part: with M12 matched, removing the capacitances of one net at a time showed
  the ring at 10 nA coming from n1 (14 fF in all). Mz2's n1 end lay 60 um from Mz and Da, so n1 ran
  along the whole row. At 10 nA, Mz is 2.5 MOhm, and n1's capacitance to ground lets o1's impedance
  rise again above the zero.
- Fix: M12 is drawn as sixteen 0.5 um fingers, and Mz2 is turned round so its n1 end lies beside Da
  (n1 10 fF). Copies of the ss_cold loop deck on that extracted netlist, top of the swing: 57.5 deg at
  1 nA, 72.2 at 3 nA, 72.8 at 10 nA and 63.6 at 30 nA, one crossing each. wake at ss_cold came to
  24.8 us (`signoff sim signoff/binzero.toml wake --corner ss_cold`, extracted). The next entry
  changed Cm and Rs after this.

## Second stage's loop above 0 dB on ss_cold mismatch samples
- Seen: with the entry above, the trimmed bench at ss_cold gave vph_50n over 1.5 mV on four of ten
  samples. On sample 2 the column and the output oscillate at about 700 kHz (col within -1.4 and
  +1.3 mV, out within 0.39 and 0.73 V) from the wake-up of the 50 nA row to the end of its window.
  The same loop deck at nominal ss_cold settles after steps of up to 50 nA.
- Analysis: the loop deck with the kit's mismatch models and seeds 1 to 6 (extracted amplifier, ss_cold,
  top of the swing) has negative margin from 10 to 50 nA on seeds 2 and 4 and 1.9 deg on seed 6. On
  seed 2 the loop gain from 0.3 to 2 MHz is 4 dB above seed 1's, and a resonance near 3 to 4 MHz
  rises above 0 dB. The resonance belongs to the second stage's own loop through Rs, Cc and Mz: it
  grows with n1's capacitance and with Cm, and falls with o1's.
- Tried, each on seeds 2 and 4 (10 to 100 nA) and nominal ff_hot at 100 nA: Cm of 60, 20, 13.5, 10
  and 7.5 fF and none (seed 2 stable from 13.5 fF down, with the resonance 0.2 dB under 0 dB at
  13.5; pm_100n at ff_hot 49.2 with 60 fF, 45.3 with 13.5 and 43.5 with none); Cm at the middle
  and at the out end of Rs, and Cm through a series resistor (no better); Mz at 2 um (seeds still
  unstable); Cz of 2.5 pF (ff_hot worse); 15 and 30 fF more on o1 (little change); a wider gate
  switch (seed 7 worse).
- Fix: no Cm, and Rs one sixth longer (0.5 um / 561 um as six 93.5 um segments, 1.8 MOhm at 27 C).
  On the new extracted netlist, nominal: pm_100n 57.5 deg at tt, 61.2 at ss_cold and 47.1 at
  ff_hot. With mismatch at ss_cold, seeds 2, 4 and 6 hold at least 45.8 deg from 3 to 100 nA.
- Not fixed: seed 7 of the same deck has the resonance just above 0 dB at 50 nA (-14.4 deg, a
  crossing pair at 4.44 and 4.48 MHz), so the margin against mismatch is about 0 to 3 dB at
  ss_cold. In the full run on this revision no trimmed sample oscillates at ss_cold, but without Cm
  the ff_hot margin at 10 to 30 nA is 38 to 43 deg, and vph_50n is over its limit on four ff_hot
  samples (vph_50n entry). Which devices' mismatch moves the mid-band gain was not isolated; the tracking
  PMOS's gate drive (o1 minus track) differs by up to 19 mV between the seeds, but seeds with the
  same drive fall on both sides.

## vph_50n over its limit at ss_cold
- Seen: on the extracted amplifier, ten samples a corner, |Vph| at 50 nA reaches 2.47 mV at
  ss_cold (sample 7), 1.83 (sample 10) and 1.50 (sample 9) against 1.5; tt and ff_hot stay
  within 1.26 and 1.33 mV.
- Cause: two parts. The budget is nearly spent at every corner: at 50 nA vint ramps at 50 mV/us, and
  the amplifier's output follows it only with gm1 * Vin = Cc * dV/dt, which puts the column 0.46 mV
  low (120 fF, 13 uS); the select switch adds about 0.3 mV; and the search leaves up to half a step,
  0.55 to 0.8 mV. At ss_cold the extracted loop also comes back above 0 dB at 10 and 30 nA, top of
  the swing (pm_sweep), so the column rings at the start of the 50 nA ramp.
- Tried: (1) 1 pF on nbias and ncas: before it, one of two ss_cold samples gave 2.87 mV while the
  loop rang at 30 to 50 nA. (2) Quiet neighbours for col and ds on the drawn amplifier. The figures
  above come from the run after both (`signoff sim signoff/binzero.toml trimmed inject loop settle
  wake supply channel -j 8`).
- Attempt 3: M12 drawn as its schematic's fingers, n1 shortened, no Cm and a 1.8 MOhm Rs (entries
  above). The full run on this revision (`signoff sim signoff/binzero.toml trimmed inject loop settle
  wake supply channel -j 8`, extracted; the mismatch draws fall on the devices in netlist order, so
  these samples are new draws) has no oscillating sample at ss_cold, where every sample in the trim
  range is within 1.48 mV. It has 1.55 to 1.81 mV on tt samples 1 and 9 and on ff_hot samples 1, 3, 6
  and 9, where pm_sweep at 10 to 30 nA is 38 to 43 deg at ff_hot without Cm, and 2.64 and 7.17 mV on
  the samples beyond the trim range (next entry).
- Not fixed. Still untried: a wider tail for a larger gm1 (about 2 uA left under idd_active, but the
  trim step scales as 1/gm1), and a finer trim step.
- After the offset fix (Trim range short of the offset spread, below), the full run of that
  revision had 2 of 30 samples over, both at ff_hot (1.73 mV on sample 8, 1.59 on sample 2), where
  the margin at 10 to 30 nA is 38.6 to 42.6 deg. tt and ss_cold were within 1.41 and 1.43 mV.
- On the present layout's samples 2 of 30 are over: 1.56 mV on tt sample 6 and 1.53 on ss_cold
  sample 1, the two samples that the search left nearest half a step off (-0.48 and -0.45 steps).
  ff_hot is within 1.25 mV.

## Trim range short of the offset spread
- Seen: in the full run on this revision, sample 8 has an untrimmed offset of 21.0 mV at tt, 23.3 at
  ss_cold and 19.4 at ff_hot. The search ends at code 31 with 2.88 and 7.48 steps left at tt and
  ss_cold, so vph_50p, vph_50n and trim_residual fail there and the wake-up leaves the column 3.4 mV
  high. Over the thirty samples the untrimmed offset has a standard deviation of about 8 mV.
- Cause: the step is near 1.25 mV at tt only (1.02 to 1.45 mV on the samples). The DAC's unit current is a fixed fraction of the bias
  current, while gm1 of the weak-inversion input pair grows as 1/T, so a step is 0.87 to 1.31 mV at
  ss_cold and 1.29 to 1.74 mV at ff_hot on the samples, and 31 steps reach about +/-17 mV at
  ss_cold. The spread of the step across samples comes from the DAC fingers and the pair.
- Analysis: a DC deck of the amplifier in trim mode at tt (schematic, code 16), with the kit's
  mismatch models on one group of devices at a time and the rest nominal, 40 seeds a group: the
  folding sinks gave 6.5 mV rms, the input pair 3.7, the PMOS mirror 2.2, the cascodes 0.55 and the
  DAC 0.2. The sinks were 6 um2 a side in weak inversion, where their gm (39 uS) is three times gm1.
- Fix: the sinks are four times larger at the same W/L and current (12 um / 2 um in eight fingers
  a side, AABBBBAA twice), mirrored from a diode of their own length whose two fingers stand at
  the array's ends, and the input pair is 16 um / 1 um a side (ABBA four times). The same deck on
  the extracted netlist gives 3.4 to 3.75 mV rms over 40 seeds at each corner. The full run on this
  revision (`signoff sim signoff/binzero.toml trimmed inject loop settle wake supply channel -j 8`,
  extracted) has untrimmed offsets from -8.3 to +3.8 mV (3.6 mV rms over the thirty samples), steps
  of 0.94 to 1.23 mV at ss_cold, 1.08 to 1.38 at tt and 1.36 to 1.64 at ff_hot, so every sample is
  inside the range. vph_50p is met (0.79 mV at worst), and trim_residual is within -0.45 to +0.43
  steps on 29 samples (the thirtieth is the next entry but one).
- Tried: sinks 8 um long cut the offset to 2.15 mV rms and 4 um to 2.8 mV, but the longer sinks
  raise the first stage's output resistance, and the schematic loop deck at ss_cold lost 9 to 25 deg
  (8 um) and 5 to 13 deg (4 um) at 3 to 30 pA; 2 um costs 2 to 4 deg there on the schematic and 2.3
  to 5 deg on the extracted netlist. A 4 um / 2 um mirror would cut its part from 2.2 to 0.7 mV but
  cost 1 deg at 100 nA at ff_hot, where pm_100n has 2 deg in hand, so the mirror is unchanged. A DAC
  of 19 reference fingers (1.29 mV at ss_cold) gave +/-20 mV at ss_cold, but the larger step at tt
  and ff_hot raised |Vph| at 50 nA on samples left half a step low, and with the smaller spread the
  21 fingers (1.25 mV at tt) cover it.

## Search decision near a step boundary
- Seen: in full runs of earlier layouts, tt sample 3 found code 9 at 1 MHz and code 10 at 500 kHz,
  and code 9 leaves +0.61 steps (trim_residual). In a copy of the run with its waveforms written
  out, the trial that both searches decide differently starts with the output at the top rail and
  o1 at 0.30 V. The output falls slowly and crosses the comparator's trip 150 us into the bit at
  500 kHz. At 1 MHz it is still at 0.85 V when the bit's 100 us end, so the bit is dropped.
- Cause: that decision had about 0.11 step (0.14 mV) of overdrive. A deck of the amplifier and the
  comparator alone at tt (schematic) takes 105 to 111 us to decide 0.05 mV and 55 us for 0.13 mV
  from 3 mV on the other side, on this revision and on the previous one alike, so 100 clocks a bit
  at 1 MHz cover about 0.05 mV only from a nearby start, and less from a rail.
- Tried: the clamp bias left on in trim mode (Mvbr's gate on preset instead of runb), in a copy of
  that run. The clamp held o1 at 0.52 V instead of 0.30 V between bits, and o1 reached the linear
  region in 10 us instead of 20, but the output still crossed the trip 148 us into the bit at
  500 kHz and missed the end of the 1 MHz bit by 0.8 us. The approach through the linear region,
  where the Miller capacitance on o1 is about 8 pF, takes most of the decision. Not kept.
- Not fixed. 200 clocks a bit, or a search clock of 500 kHz, would double the search and the
  trimmed runs' CPU time. On the present layout's thirty samples the two searches agree and the
  residual lies within -0.48 to +0.41 steps.

## Wake-up on trimmed samples
- Seen: in the full run after the offset fix, with a 3 nA Mdz, the wake-up row at the end of trimmed takes 30.3 to 36.5 us
  on six samples (tt 1, 6 and 7, ss_cold 1, ff_hot 1 and 8) and 20.8 to 29.2 us on the others.
  The wake bench, at the three corners without mismatch, gives 22.8 to 29.2 us.
- Analysis: on this run and on the previous one, the slow samples are mostly those whose search
  leaves a negative residual, so that the column settles below ground (five of the six here), and
  the tt samples with a positive residual wake within 20.8 to 24.5 us. A copy of the wake bench with
  the kit's mismatch models at tt, seed 7 (36.5 us, as trimmed's tt sample 7), with its waveforms
  written out: at the release the column steps to +1.0 mV, about 1.5 mV above where that sample
  settles, so the first stage pulls o1 down onto the clamp, and the clamp current charges the sink's
  gate ds to 0.45 V. The sink pulls the column 2.4 mV low, and ds then falls at 17 mV/us, Mdz's 3 nA
  into about 170 fF, so the sink still draws 0.1 nA 20 us after the release. Seed 9, which settles
  above ground, sees no clamp current at the release and wakes in 22 us.
- Tried: (1) Paw and Paw2 at 0.5 um instead of 1 um: 36.1 us on seed 7. (2) Mdz at 0.15 um / 50 um
  (5.3 nA): 26.1 us on seed 7 and 27.3 on seed 1, and settle and wake unchanged, but trimmed's
  ff_hot sample 8 stopped with timestep too small at 219.001 us, 1 ns after a clock edge where the
  search changes the code (trouble node vreset#branch). (3) Mdz at 0.15 um / 60 um: tt sample 6 and
  ff_hot sample 9 stopped in the same way at 423.001 us and 1269.5 us. itl4=40 did not carry them
  through. They go through with abstol at 1e-14, or with the reset switch's 0 V source, whose branch
  current reads the wake-up current, replaced by a 1 mOhm resistor, so the stop is that branch's
  convergence at abstol 1e-15 when the code lines switch.
- Fix: Mdz is 0.15 um / 60 um (4.6 nA, a dead zone of 3 nA of clamp current), and in trimmed and
  wake the 0 V source feeds the reset switch through 10 ohm, so its branch current is no longer
  pinned between two fixed voltages. The full run of that revision (`signoff sim
  signoff/binzero.toml trimmed inject loop settle wake supply channel -j 8`, extracted) stopped no
  run. The thirty trimmed samples wake within 20.8 to 28.9 us except ss_cold sample 1 at 30.18 us,
  wake is 22.9 to 24.9 us and settle 224 to 235 us.
- Not fixed: on the present layout's samples (the same command with `-j 7`, extracted) four of the
  thirty trimmed samples wake in 30.5 to 31.7 us (tt sample 5, ss_cold samples 1, 3 and 7), all with
  a negative residual (-0.20 to -0.45 steps); the others wake within 21.1 to 29.1 us, and wake is
  23.0 to 24.9 us (wake_samples).

## channel_step without a figure
- Seen: in the full run of the revision before the offset fix the channel bench prints no
  step_settle at any corner. The current in the last 50 us lies 1.0 to 1.2 pA above the current
  before the step plus the 10 pA stepped, against a band of 1 pA (step_pa 11.01 at tt, 11.19 at
  ss_cold, 11.09 at ff_hot). On the present layout it lies 1.3 to 1.9 pA above (11.27, 11.31, 11.85).
- Analysis (ff_hot, the revision with 60 fF at m, a copy of the channel deck with its waveforms
  written out): before the step the current is still falling from 997 pA to 987 pA in the 30 us
  after the integrator reset is released, and after the step it rises slowly by 1.2 pA while vint
  falls from 1.29 to 0.93 V. A device bench of the buffer alone at ff_hot, near 0.85 nA, shows its
  gate current changing by 0.5 pA over the same swing, which explains part of the drift.
- Not fixed. Measuring the current before the step later after the release, or a larger step, would
  change the row's bench, which stays as it is; the drift and the release tail are the design's.

## Loop margin at 100 nA at the bottom of the swing
- Seen: with vint at vdd - 0.4 V, which the loop bench had skipped above 50 nA, pm_100n was 40.2 deg
  at ss_cold and 38.6 at ss, 1.08 V, 70 C, against 59.0 and 57.9 at the top of the swing. Five
  ss_cold mismatch samples gave 37.2 to 40.4 deg there. At ff, 1.08 V, 70 C it was 43.4 deg.
- Cause: the buffer (0.15 um / 6 um with its 0.15 um / 12 um replica) needs its gate at 30 to 45 mV
  there. M12 then leaves saturation, and at ss_cold the crossover falls from 1.9 to 0.68 MHz.
- Tried: (1) buffer and replica at 3 and 6 um. The gate sits at 0.105 V and the bottom holds 56.4
  deg at ss_cold, but the 100 nA crossover rises to 2.7 MHz at ss_cold and 3.5 MHz at ss_cold and
  1.32 V, where the top of the swing falls to 49.5 deg nominal and to 38.5 deg on a mismatch sample
  that held 55.8 before. 20 fF added from the gate to vint lowered the margins further, so the loss
  comes from the buffer's transconductance, not from its smaller gate capacitance. 2 and 4 um lose
  the 1 pA crossing at the top of the swing at ss, 70 C. (2) 4 and 8 um: every supply and
  temperature point holds 47.6 deg or more, but trimmed's ss_cold sample 4 oscillates at 4.0 MHz
  through its 50 nA row (+/-0.8 mV) and vph_50n reaches 1.85 mV. The amplifier's gain from the
  column to the gate peaks near 4.5 MHz (the second stage's resonance), and the larger buffer lifts
  the loop gain there (0.3 to 0.9 dB at 50 nA on two loop samples). (3) 4 and 8 um with 0.5 pF more
  on the column in the injector: the mismatch samples hold, but wake at 1 nA takes 1 to 3 us longer
  (25.9 us at ss_cold and ff_hot). (4) 4 and 8 um with Rs at 0.82 of its length: the mismatch
  samples hold, but pm_100n at ff_hot falls to 44.3 deg. (5) A series RC of 0.15 to 0.7 pF and 150
  to 500 kOhm from o1 to vss damps the resonance but leaves 36 to 45 deg at 100 nA at ff, 1.08 V, 70
  C, and 10 fF across Rs costs 9 to 19 deg at ss_cold. Attempts 3 to 5 ran on copies of the loop
  deck on the extracted netlist, four mismatch samples at ss_cold.
- Fix: buffer and replica at 4 and 8 um, and Rs 0.91 of its length (six 85 um segments, 1.65 MOhm at
  27 C), so gm1 Rs gm_b at 100 nA stays near its old value. On the full run (`signoff sim
  signoff/binzero.toml trimmed inject loop settle wake supply channel -j 7`, extracted) the gate
  sits at 78 mV at the ss_cold bottom and pm_100n is 56.3, 52.8 and 47.2 deg at tt, ss_cold and
  ff_hot; the twelve supply and temperature points give 50.8 deg or more except at ff, 1.08 V, 70 C.
  vph_50n is 1.72 mV at its worst (ff_hot sample 8), the thirty trimmed samples wake within 29.9 us,
  and the other rows stay within a few tenths of their figures, except settle at ff_hot (238 us, 235
  before) and the stretch row ierr_1p at ff_hot (228 %, 200 before), which the buffer's larger
  current at Vsg = 0 raises (12.2 pA at the top of the swing, 8.5 before).
- Five ss_cold mismatch samples of the loop deck on that layout gave 45.0 to 52.4 deg at the bottom
  of the swing at 100 nA, and none had a second unity crossing anywhere in the sweep, where one of
  them had the resonance above 0 dB at 50 and 100 nA before. At ss, 70 C they gave 46.7 to 50.2 deg.
  On the present layout, whose extracted netlist lists the devices in another order and so draws
  other samples, the same five runs (a copy of the configuration with a five-sample row on
  pm_100n, `--corner ss_cold`) give 45.4 to 54.0 deg at the bottom, but sample 4 has the
  resonance above 0 dB at the top of the swing at 100 nA: one crossing, at 4.5 MHz, with 14.3 deg.
  At ss, 70 C they give 46.5 to 52.2 deg at the bottom and no second crossing.
- Not fixed: at ff, 1.08 V, 70 C the bottom of the swing gives 44.8 deg on the present layout (pm_100n_range).

## Loop margin at 100 nA on the fast process at 1.08 V
- Seen: pm_100n_range gives 44.9 deg at ff, 1.08 V, 70 C with vint at the bottom of the swing (46.8
  at the top), against 47.2 at ff_hot.
- Cause: at ff_hot Rs (1.12 MOhm) and Cc (108 fF) put the compensation zero at 1.32 MHz, at the
  100 nA crossover, so its phase lead is near 45 deg. From 1.32 to 1.08 V the bias currents fall
  about 10 %. The pbias leg's NMOS (Mn1, 0.5 um / 1 um) has its drain on pbias, which follows vdd,
  and the kit's lv NMOS in weak inversion at 70 C passes 9 % less at 0.785 V than at 1.02 V (6 % at
  4 um length). A deck of the bias block with the bench reference at ff, 70 C reads Mn1 at 172 and
  156 nA and a tail finger at 180 and 160 nA. gm1 falls with the tail, and copies of the loop deck
  on the extracted netlist put the 100 nA crossover at 1.35 MHz at 1.32 V and 1.23 MHz at 1.08 V,
  below the zero.
- Tried, on copies of the loop deck on the extracted netlist: (1) the pcas diode Mp3 at 6 um
  instead of 12 um, which lifts the o1 cascode at ff_hot from 40 mV to 0.1 V. It gives 45.3 deg at
  ff, 1.08 V, 70 C, and in a full run vph_50n is 1.56 mV at its worst, but the ff_hot margins at 3 and
  10 pA fall from 34.3 and 39.1 deg to 21.5 and 34.6 (pm_sweep), so it was left out. (2) With (1),
  the tail fingers at 1 um / 1 um: the drop stays at 10 %, the tail current rises 11 % at ff_hot,
  and the ss_cold bottom falls to 45.3 deg. (3) With (1), Mn1 at 1 um / 2 um or 2 um / 4 um:
  the drop stays at 10 %, the bias currents rise 17 and 41 %, and ss_cold loses its margin at the
  top of the swing. A self-cascode Mn1 (a deck of that leg alone at tt, ss and ff) cuts the drop to
  about 2 %, but raises the ss_cold bias by 15 to 19 % against tt, which lifts the ss_cold crossover
  towards the second stage's resonance, so it was not built.
- Not fixed: listed as pm_100n_range, 44.8 deg on the present layout.

## Latch-up spacing in the output stage's NMOS
- Seen: a check of every part of the N+ active outside the n-well against the kit's LU.b rule (at
  most 20 um to a substrate tie) found the middle 10.3 um of M12's active, near (75.9, -62.6), more
  than 20 um from the ties at its ends. The kit's KLayout deck, which flags only an active region
  that touches no enlarged tie, and the sign-off DRC both passed it.
- Cause: M12 drawn as one active of sixteen 2 um fingers, 38.4 um long, with ties only at its ends.
- Fix: M12 drawn as two actives of eight fingers with a substrate tie between them. The same check
  finds no part of an N+ active beyond 20 um of a substrate tie, and no part of a P+ active in the
  n-well beyond 20 um of a well tie (LU.a). DRC and LVS pass; the extracted out, ds, vb and nbias
  gain 0.1 to 0.4 fF each, and the figures at the corners move by about 3 us (settle,
  227 to 230 us at tt) and 0.1 deg.
- The extracted netlist now lists 121 of its 193 devices in other places, and the kit's mismatch
  models draw in that order, so every mismatch run draws other samples. On them wake_samples
  misses on four of thirty trimmed samples (entry on the wake-up of trimmed samples),
  trim_residual is met, and one of five ss_cold samples of the loop deck has 14.3 deg at 100 nA
  (entry on the loop margin at 100 nA at the bottom of the swing).
