# Plan: a loop that follows the photocurrent, a column sink, and less leakage

This note changes the channel's architecture. It answers the review of the first cut (FC-1 to FC-5,
FC-7). Figures marked *exploratory* come from schematic sweeps of the candidate netlists with
`signoff sim` at tt, ss_cold and ff_hot, outside the sign-off run.

## Why the compensation must move

Above wp = gm_b/Cint the buffer integrates into the column, so the loop is

    L(s) = C(s) * gm_b / (s * Ccol),   C(s) = Ki * (1 + s*Rz*Cc) / s,   Ki = gm1/Cc

The ramp of vint at 50 nA needs Ki of about 1e8/s or more (Vph = Iph/(Cint*Ki) <= 0.5 mV). The
margin is roughly atan(wc*Rz*Cc) with wc = gm1*Rz*gm_b/Ccol, so it needs
Rz >= sqrt(1.7*Ccol/(gm1*Cc*gm_b)), which grows as gm_b^-1/2, while the amplifier's second pole and the
local loop of the second stage through Rz cap Rz at about 1/gm_b and below. For gm_b from 3e-11 S
(1 pA) to 1e-6 S (100 nA) the window is 0.2 to 3 GOhm at the bottom and 1 to 2.3 MOhm at the top, so
no fixed Rz, Cc or Cz fits. A first-stage Ki that follows the current is ruled out, because the
trim must hold at every current.

## The new loop

- **Cz at the buffer:** 2 pF of cap_cmim from the column to vss. It sets Ccol near 2.15 pF whatever the
  pixel array adds, which puts the plant's unity gain at 100 nA below the second pole. The path from
  the column into the folding node is removed (its zero sat within a factor of two of its own pole).
- **Tracking nulling resistance:** Rz = R_s + R_t. R_s is a 1 MOhm rppd in this plan (built as a 1.65 MOhm rhigh, once the
  drawn rppd proved too lossy; see Design failures). R_t is a PMOS at Vds = 0
  whose gate sits one diode drop below a replica of o1. That diode carries a copy of the photocurrent,
  so R_t = Ut/Icopy. A second, fixed pair in parallel caps R_t near 150 MOhm at the lowest currents.
- **Copy of the photocurrent without charge error:** the buffer (0.15/4 um) gets a replica
  (0.15/8 um) with the same gate, source and well. The replica's drain returns to the column through a
  thick-oxide NMOS diode, so all of its current is still injected. A cascoded thick-oxide NMOS mirrors
  that diode. Thin-oxide copies leak 0.4 to 9 nA at Vgs = 0 and tunnel into the diode node.
- **Second stage:** PMOS common source with an NMOS sink. o1 then sits near 0.8 V, so the NMOS cascode
  keeps 0.6 V (FC-7), and o1 matches the mirror node.
- **Probe:** the Tian probe moves into the amplifier's column input. Every loop (buffer, replica, sink)
  crosses it, and no path bypasses the amplifier since Cz now goes to vss.

Exploratory, every half decade at top, middle and bottom of the swing, as built: 44 to 81 deg at tt,
27 to 72 deg at ss_cold (least at 30 to 300 pA) and 34 to 71 deg at ff_hot where an operating point exists.

## Charge on the column (FC-5)

- **Sink:** when o1 falls 0.3 V below its working level, a thick-oxide NMOS clamps it (anti-windup), and
  the clamp's current, which is the first stage's output current, is mirrored at 1/5 with a 0.45 nA dead
  zone (as built: at 0.8, with a dead zone of 3 nA of clamp current; see Design failures) into a thick-oxide NMOS sink on the column. The sink is proportional to the column error, so
  its own loop has one integrator. In normal operation the dead zone holds the sink's gate at 0 V.
  Exploratory: a 50 nA to 50 pA step leaves +2.2 to +2.7 mV, which the sink removes in 20 to 30 us.
- **Row timing:** pd between rows; the integrator reset is held low from pd's fall through wake-up and
  released to start integration, so no reset happens while the loop runs. The output preset and the
  gate hold release with run.

## Leakage into vint and the column (FC-1, FC-2)

- The gate hold moves from vint to vdd. Nothing but the buffer, its replica and the reset touches vint.
- The column clamp becomes sg13_hv_nmos 1/0.45 um.
- The row lines' low level becomes -0.3 V for both select and bypass lines; select high stays on the
  threshold-tracking rail and bypass high at vdd. The datasheet states these levels. Benches drive the
  lines with kit inverters whose NMOS bodies sit on the -0.3 V rail (an isolated p-well in the array).

## Changes after review

The plan was given with the specification to a reviewer who had no part in it. The findings, and
one from the wake-up runs, were handled as follows (the table in `design_review.rst` keeps them).

- Replica headroom at 1.08 V, slow and cold, end of the swing. Measured rather than redesigned: at
  50 nA there the replica keeps 0.09 V and still carries 30 % of the current against 33 %, and the
  copy comes out at 2.6 times the diode current against 3. Rs dominates Rz there, so the error moves
  Rz by a few percent. A wider diode and a 1:1 copy were tried and lost the margin in the middle decades.
- Tail of the replica's drain node after the step. The settle bench covers it. The step settles to 1 %
  in 140 to 180 us (schematic, untrimmed offset), inside the 300 us row.
- Rz at 1 pA below its window. A higher floor (about 300 MOhm) moved the crossover at 30 to 300 pA
  beyond the second stage's reach, so the floor stays near 150 MOhm. The margin at 1 pA is 52 deg at tt
  and 68 deg at ss_cold.
- The sink's own loop at ff_hot, low currents. The loop bench reads it where the buffer has no
  operating point. pm_1p at ff_hot stays listed.
- Wake-up at 1 nA fell into a relaxation cycle next to a stable operating point. The tracking PMOS at
  Vds = 0 saturates on transient currents, which opens the Miller loop. A diode from its far end to o1
  and 1 pF on the tracking node (so Rz does not follow the ripple) remove the cycle at all corners.

## Limits this plan accepts

- At ff_hot the gate tunnelling of the buffer and replica into the column (about 1.5 pA), and at the top
  of the swing the buffer's channel at Vsg = 0 (about 8 pA), exceed 1 pA. There the sink holds the
  column and the injected current is wrong (ierr_1p, a stretch row).
- Supply at tt rises to about 6 uA plus the copy current, which equals the photocurrent.
