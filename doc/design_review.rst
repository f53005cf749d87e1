Design review
=============

The plan of the channel was reviewed before any design work, and a second review added four
cases. The first cut was then reviewed (FC-1 to FC-9), and the plan that answered it was read by a
reviewer who had no part in it (R3-1 to R3-5). Each fault found is kept below with its severity,
the fix and the test or run that covers it. A row marked open is listed in ``signoff/pending``
with its figure. Figures are runs of ``signoff sim``: on the schematic before the drawn amplifier
entered the channel benches, and on its extracted netlist where marked so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Each trial is decided against the levels applied later, so the search keeps the code below
       the balance point and leaves up to a whole step.
     - high
     - Half-step cell on the mirror-side folding node, on only while tm is high.
     - Row trim_residual on ``trimmed``, ten samples at each corner: -0.48 to +0.41 steps on the
       30 samples on the extracted amplifier. A decision with little overdrive can still go
       unsettled within its bit (DR-2). It was -0.71 to +0.46 before the DAC was rebuilt of
       1 um / 16 um fingers. The logic smoke
       test checks codes 17 and 6 from balance points 16.7 and 5.6. The self-checking logic bench
       with offsets at k +/- 0.45 and k +/- 0.55 steps is not built yet (pending).
   * - DR-2
     - An offset below a few tenths of a mV does not move the open-loop output past the
       comparator in a short bit time, so the search has an undecided band.
     - medium
     - 100 clocks of 1 us a bit, so 0.05 mV crosses the threshold from the previous rail.
     - ``trimmed`` runs the search at 500 kHz, pulses rst_n and runs it again at 1 MHz on the same
       logic instance, on every sample and corner, and prints code, code_500khz and
       search_mismatch. The channel then works on the 1 MHz code. search_mismatch is 0 on all
       thirty runs of the present layout's samples; on an earlier layout's samples a decision with
       about 0.14 mV of overdrive, started from a rail, was not settled in 100 us (Design
       failures). The check searched at
       2 MHz before, which took ngspice six times as long as the same stretch at 500 kHz.
   * - DR-3
     - Cz from o1 closes a positive loop through the buffer, and a probe at the amplifier input
       cannot see it.
     - high
     - Cz now runs from the column to vss, so no path bypasses the amplifier, and the Tian probe
       sits in the amplifier's column input, which every loop (buffer, replica, sink) crosses.
     - ``loop`` counts every unity crossing above 100 Hz. The .pz count of right-half-plane poles
       is open: ngspice's pole-zero analysis returns spurious right-half-plane poles on this
       netlist (pending row pole_zero_count).
   * - DR-4
     - The amplifier rails while the column is clamped, and the buffer turns on hard at release.
     - high
     - Gate held at vdd and the output preset to vdd while run and tm are low; one signal (run)
       releases clamp, hold and gate switch.
     - ``wake`` at 1 nA, rows wake and wake_col_peak, and row wake_samples on the wake-up row at
       the end of ``trimmed``, ten mismatch samples a corner, whose codes (12 to 22) give offsets of
       both signs; the bench prints the code and the offset sign. The integrator reset is held
       through wake-up, so the current is read in the reset switch's own supply.
   * - DR-5
     - The searched code is lost when tm falls, because operation takes the fuse pins.
     - medium
     - The testbench tester copies the code onto the fuse pins when done rises.
     - ``trimmed``, ``wake`` and ``channel`` use the tester; the logic smoke test starts the fuse
       pins at code 10 and checks that operation follows them.
   * - DR-6
     - The buffer's gate window cannot hold 1 pA at the top of the swing and 50 nA at the bottom.
     - high
     - Buffer 0.15 um / 4 um and its replica 0.15 um / 8 um with their n-wells on vint. 1 pA at
       ff_hot stays out of reach (see FC-1 and pm_1p), as the device notes predicted.
     - ``dev_buffer`` at tt, ss_cold and ff_hot; ``loop`` voids a point whose column is more than
       5 mV off, and starts every operating point from the column at ground.
   * - DR-7
     - Gate tunnelling of on switches adds tens of pA to the column.
     - high
     - Only the select switch and the off clamp touch the column. The select line is driven from a
       rail that follows the NMOS threshold. The amplifier's column input is a thick-oxide PMOS.
     - ``dev_select``; ``inject`` with every unselected pixel at 100 nA.
   * - DR-8
     - No phase margin at 100 nA with the budgeted currents.
     - medium
     - 1 uA in each folded branch, 2 uA in the second stage, tracking nulling device.
     - ``loop`` at every corner. The run with Rs and the tracking PMOS at +/- 20% (schematic copies
       of the loop deck, rppd Rs) found the loop gain back above 0 dB at 10 nA with Rs 20% high
       (0.7 deg at tt, -4.0 at ss_cold). Rs is now a rhigh, whose corners alone span 1.12 to
       2.2 MOhm in its present length, so the corners are the spread. On the extracted amplifier the
       10 to 30 nA points hold 51 to 62 deg at tt and ss_cold and 40 to 44 at ff_hot. The loop
       deck with the kit's mismatch models on five ss_cold samples finds one whose second stage's
       resonance lifts the loop gain above 0 dB at 100 nA, 14.3 deg at 4.5 MHz (rz_spread, open).
   * - DR-9
     - Reference current and logic leakage in power-down.
     - medium
     - Series switch on iref opened by pd; the bench reference is a kit PMOS mirror from vdd.
     - ``supply`` at ff_hot with pd high, the analog channel alone. Missed with the logic: its leakage
       at ff_hot is not yet in idd_pd and by itself exceeds the limit (pending).
   * - R2-1
     - Phase margin is near zero at mid-range photocurrents, and the rows read only 1 pA and
       100 nA.
     - high
     - The nulling resistance is a 1.65 MOhm rhigh in series with a PMOS at Vds = 0 whose gate sits a
       diode drop below a replica of o1, the diode carrying a copy of the photocurrent (see FC-4).
     - Row pm_sweep on ``loop``, every half decade from 1 pA to 100 nA at the top, middle and
       bottom of the swing (open, figures in ``signoff/pending``). It was 1 to 4 deg with a fixed
       Rz and 11 to 29 deg with the first cut's tracking NMOS.
   * - R2-2
     - The ammeter in the buffer's source misses leakage at the integrating capacitor.
     - high
     - The charge is read in Cint's own branch (its bottom plate is the pin cbot), over the swing
       from vdd - 0.02 V to vdd - 0.4 V. The buffer's n-well junction had to be left out (pending
       row buffer_well_junction).
     - ``inject`` and ``channel`` integrate the current in Cint's branch. ierr_50p is 1.62% at tt
       and 3.53% at ff_hot on the extracted amplifier, with the row lines at -0.3 V (FC-2).
   * - R2-3
     - The amplifier sits on a rail when the clamp releases.
     - high
     - Output preset to vdd while run and tm are both low, released with the clamp.
     - Row wake_col_peak, and the column peak after each wake-up, trim exit, reset release and
       50 nA to 50 pA step, which every channel bench prints.
   * - R2-4
     - One clock serves a 100 us trim bit and a 30 us wake-up.
     - medium
     - clk fixed at 1 MHz, 100 clocks a bit, wake after two synchroniser and four wake clocks.
     - ``wake`` drops pd 20 ns after a rising clock edge; the logic smoke test checks 5 to 6 us.
   * - FC-1
     - The gate hold, a thin-oxide PMOS on vint at Vgs = 0, takes charge out of Cint (382 pA at
       ff_hot, top of the swing).
     - high
     - The hold ties the gate to vdd. Nothing but the buffer, its replica and the reset touches
       vint.
     - ``dev_vint`` (injector, integrator and bias with the buffer off) prints the current leaving
       vint: at ff_hot 12.2 pA at the top, which is the buffer's own channel and reaches the
       column, and 0.14 pA at the bottom; 0.14 pA at tt. ``inject`` at 50 pA, every corner.
   * - FC-2
     - Off select and bypass switches and the lv clamp leak tens of pA from the column at ff_hot.
     - high
     - Both row lines go low to -0.3 V (drivers with their NMOS bodies on that rail); the clamp is
       an sg13_hv_nmos of 1 um / 0.45 um. The datasheet states the levels.
     - ``dev_select`` prints the clamp's and a switch's leakage at -0.2, -0.3 and -0.4 V (ff_hot at
       -0.3 V: 0.028 pA a switch at +1.5 mV, clamp 0.135 pA). Row ierr_50p: 3.53% at ff_hot.
   * - FC-3
     - The loop gain rises above 0 dB again near 20 MHz, past the first crossover.
     - high
     - Cz from the column to vss; the zero follows the photocurrent (FC-4).
     - ``loop`` counts every unity crossing and takes the worst. After the sweep it applies a 10%
       photocurrent step at the point of least margin and prints the ring of the column
       (step_ring_pct) and its tail.
   * - FC-4
     - No fixed Rz, Cz or Cc holds 45 deg over five decades.
     - high
     - The loop's equations (beside the loop bench) give the window for Rz at each current; the
       tracking PMOS and the fixed Rs (a 1.65 MOhm rhigh) follow it from 1 pA to 100 nA.
     - Row pm_sweep (open after seven recorded attempts; figures in ``signoff/pending``).
   * - FC-5
     - Wake-up, trim exit, reset and a 50 nA to 50 pA step leave tens of mV of positive charge on
       the column.
     - high
     - Anti-windup clamp on o1 mirrored into a thick-oxide column sink; row timing with pd between
       rows and the reset held through wake-up (datasheet).
     - Every channel bench prints the column's positive peak at each event. On the extracted
       amplifier: wake_col_peak 0.36 to 2.53 mV, the step in ``settle`` 4.9 to 5.8 mV, and on the
       thirty trimmed samples trim exit at most 3.4 mV and wake-up at most 2.7 mV. ``channel``'s
       first wake-up, before any search, reads code 0 on the fuse pins and peaks at 18 to 28 mV,
       which is that code's offset, not charge.
   * - FC-6
     - settle, channel_step and wake print figures that their windows do not support.
     - high
     - The final value is the photocurrent or a late window, runs are longer, and a bench prints no
       figure when its last crossing lies in the final window or its final value is out of band.
     - ``settle``, ``channel`` and ``wake`` print the
       reason instead of a figure, so the row fails.
   * - FC-7
     - The first-stage cascode runs in triode (60 mV across M5).
     - medium
     - PMOS common-source second stage, so o1 sits one Vsg below vdd.
     - ``loop`` printed o1 (0.82 to 0.84 V at tt) and fold1 (0.24 V) on the schematic, so M5 kept
       about 0.58 V at tt. A copy of the loop deck on the extracted amplifier reads o1 at 0.81 to
       0.83 V at tt and 1 pA, and a DC deck of the amplifier in trim mode reads fold1 at 0.22 to
       0.26 V over the corners (schematic). Row trim_residual on ten samples a corner.
   * - FC-8
     - Vph was read at the column over part of the swing.
     - medium
     - ``trimmed`` reads the selected photodiode (pix0) at its worst over the integration window and
       prints the column beside it.
     - Rows vph_50p and vph_50n, ten samples a corner.
   * - FC-9
     - The co-simulated logic runs ahead of ngspice at trim exit ('time is behind').
     - medium
     - A timepoint at every rising clock edge, set by a flip-flop in the co-simulation wrapper.
     - No such message and no 'timestep too small' in the benches that search, at any corner or
       sample, in the full run on this revision. A shorter Mdz stopped one or two trimmed runs with
       timestep too small 1 ns after a code change of the search, in the branch of the 0 V source
       that reads the wake-up current. That source now feeds the reset switch through 10 ohm
       (Design failures, under wake-up on trimmed samples).
   * - R3-1
     - The replica has little headroom at 1.08 V, slow and cold, at the bottom of the swing.
     - medium
     - Measured: 0.09 V left at 50 nA, the copy 2.6 times the diode current instead of 3. Rs
       dominates Rz there.
     - ``loop`` at ss_cold, bottom of the swing, pm_100n.
   * - R3-2
     - The replica's drain node may add a slow tail after the step.
     - medium
     - None needed.
     - ``settle``: the 50 nA to 50 pA step settles to 1% in 226 to 241 us on the extracted amplifier.
   * - R3-3
     - Rz at 1 pA sits below its window.
     - medium
     - A 300 MOhm floor was tried and lost margin at 30 to 300 pA, so the floor stays near
       150 MOhm.
     - Row pm_1p: 51.2 deg at tt and 55.4 at ss_cold on the extracted amplifier.
   * - R3-4
     - At ff_hot and low currents the sink, not the loop, holds the column.
     - medium
     - None: the leakage into the column exceeds 1 pA there.
     - ``loop`` voids points without an operating point; pm_1p at ff_hot stays open.
   * - R3-5
     - After wake-up at 1 nA the loop fell into a relaxation cycle beside a stable point.
     - high
     - A diode from the tracking PMOS's far end to o1, and 1 pF on the tracking node.
     - ``wake`` at every corner, and the wake-up row at the end of ``trimmed`` on ten samples a corner
       (wake_samples).
   * - R4-1
     - At 100 nA at the bottom of the swing on the slow process M12 leaves saturation (gate 30 to
       45 mV, 38.6 deg).
     - high
     - Buffer and replica at 4 and 8 um, Rs 9% shorter.
     - ``loop`` at the bottom; row pm_100n_range.
   * - R4-2
     - On the fast process at 1.08 V and 70 C the bias currents fall 10 %, and the 100 nA
       crossover drops below the Rs and Cc zero (44.8 deg).
     - medium
     - None kept after three attempts.
     - Row pm_100n_range (open).
