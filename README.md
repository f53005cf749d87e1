# binzero

binzero is a zero-bias column readout channel for a low-light image sensor on IHP SG13G2. It holds a
column of sixteen ZBPS pixels at ground, so the selected photodiode works at zero bias and carries
no dark current, and it direct-injects that pixel's photocurrent (50 pA to 50 nA) into a 1 pF
integrating capacitor. The channel is a hard macro with a production offset trim, found by a
successive-approximation search in SystemVerilog and fused by the tester, and it powers down
between rows.

```
 pix0..pix15 (photodiodes)
    |  pixel x16: select switch to col, bypass switch to vss (row lines low at -0.3 V)
    v
   col ---+-----------+-----------------+--------------------------------+
          |           |                 |                                |
     clamp to vss   Cz 2 pF to vss   sink (hv NMOS)              buffer drain (lv PMOS 0.15/4,
     (run low)        |              from the o1 clamp            well on vint) and replica 0.15/8
          |           |                 |                        returning through Md to col
          +--> error_amp: hv PMOS input at ground, folded cascode -> o1 -> PMOS CS stage -> out
               Cc + 1.65 MOhm rhigh + tracking PMOS (copy of Iph), 5-bit DAC, --[gate switch]--> gate
               half-step cell, output preset, anti-windup clamp,                gate hold to vdd
               1 pF on nbias and ncas
                          |                                                     |
                     trim_cmp (tm) --> cmp --> channel_ctrl            integrator: Cint 1 pF (cbot pin),
                                      (RTL) --> code, half, run         hv PMOS reset to vdd
```

## Results

Every channel figure below comes from one run on this revision with the error amplifier's
extracted netlist (capacitance only, from `layout/error_amp.py`) and the other blocks' schematics:
`signoff sim signoff/binzero.toml trimmed inject loop settle wake supply channel -j 7`, ten mismatch
samples a corner where a row has samples. Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ff_hot
(1.32 V, 70 C). Open rows are listed with their reasons in `signoff/pending`, which CI prints.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| channel_tt: whole channel, charge error at 1 nA | 5 % | 1.07 | | | met |
| channel_step: settling of a 1% step at 1 nA | 300 us | none | none | none | open |
| vph_50p: worst \|Vph\| at 50 pA after trim, 10 samples | 1.5 mV | 0.64 | 0.49 | 0.73 | met |
| vph_50n: worst \|Vph\| at 50 nA after trim, 10 samples | 1.5 mV | 1.56 | 1.53 | 1.25 | open |
| ierr_50p: injected-current error at 50 pA | 5 % | 1.62 | 1.24 | 3.53 | met |
| ierr_50n: injected-current error at 50 nA | 5 % | 1.14 | 1.21 | 1.13 | met |
| ierr_1p: error at 1 pA (stretch) | 10 % | 41 | 11 | 230 | missed |
| pm_1p: loop phase margin at 1 pA, held at tt and ss_cold only | 45 deg | 51.2 | 55.4 | none | open |
| pm_100n: loop phase margin at 100 nA, whole swing | 45 deg | 56.2 | 52.7 | 47.1 | met |
| settle: 1% settling after 50 nA to 50 pA | 300 us | 230 | 226 | 241 | met |
| settle_fast (stretch) | 100 us | 230 | 226 | 241 | missed |
| wake: wake-up at 1 nA | 30 us | 23.0 | 24.9 | 23.0 | met |
| idd_active: active supply, reference included | 8 uA | 6.20 | | | met |
| idd_pd: power-down supply, analog channel alone | 100 nA | | | 89.3 | missed with the logic |
| pm_sweep: least margin, 1 pA to 100 nA | 45 deg | 38.1 | 21.8 | 0 | open |
| pm_100n_range: pm_100n at 1.08 and 1.32 V, 0 and 70 C | 45 deg | 51.7 | 50.7 | 44.8 | open |
| wake_col_peak: column peak at wake-up | 5 mV | 0.39 | 0.36 | 2.53 | met |
| wake_samples: wake-up on every trimmed sample | 30 us | 30.8 | 31.7 | 28.1 | open |
| trim_residual: residual in steps, 10 samples | +/- 0.55 | -0.48 to 0.39 | -0.45 to 0.41 | -0.21 to 0.41 | met |
| pm_100n_drawn: margin at 100 nA, extracted amplifier alone | 45 deg | 56.2 | 52.7 | 47.1 | met |
| model, logic bench, reset test, flow | | | | | not built |

ierr_50p and ierr_50n compare the charge on Cint from vint 20 mV below vdd to the bottom of the
0.4 V swing with the photocurrent times that time, so the reset switch's pedestal is left out, and
so are the buffer's n-well junction's leakage and capacitance (pending row buffer_well_junction).

idd_pd is the analog channel alone. The trim and wake logic stays powered through power-down to
time the wake-up, and its leakage at ff_hot is not yet in the figure and by itself exceeds the limit,
so idd_pd is missed once the logic is counted (pending row logic_leakage).

pm_1p holds at the tt and ss_cold corners only. The loop's supply and temperature runs print it at
every point, and it is missed on the fast process at every point (no unity crossing at the top of
the swing, and 13.0 deg at the bottom at 1.32 V and 0 C), on the typical process at 70 C (no
crossing at the top, 43.3 deg at the bottom at 1.08 V and 39.0 at 1.32 V) and on the slow process
at 1.32 V and 70 C (no crossing at the top).

pm_100n reads vint at the top, the middle and the bottom of the swing. pm_100n_drawn is the loop
bench under `signoff/error_amp.toml`, the same deck on the same extracted netlist. pm_sweep,
pm_100n_range, wake_col_peak, wake_samples and trim_residual are the project's own rows.
pm_100n_range gives the least of the four supply and temperature points at each process, and misses
only on the fast process at 1.08 V and 70 C, with vint at the bottom of the swing.
wake_samples misses on four of thirty samples (tt sample 5 and ss_cold samples 1, 3 and 7, 30.5 to
31.7 us), all left below ground by the search. pm_100n has no mismatch samples in its row: five
ss_cold samples of the loop deck, run from a copy of the configuration with a five-sample row, give
45.4 to 54.0 deg at the bottom of the swing, but one has 14.3 deg at the top, where the second
stage's resonance lifts the loop gain above 0 dB (pending row rz_spread). The mismatch samples come
from the kit's mismatch models with fixed seeds, drawn in the order of the devices in the netlist, so
a layout change that reorders the extracted devices draws other samples. The schematic was not rerun
on this revision; Design failures keeps the schematic figures of earlier revisions.

## Use

The project needs the sign-off command `signoff`, the kit under `$PDK_ROOT` (ihp-sg13g2), ngspice
with XSPICE and d_cosim, Verilator, KLayout's Python module (`$PYTHON_EXE`) and GNU make. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the
pending list, which `make test` prints at its end.

| Command | What it does |
|---|---|
| `make sim` | main job: the whole channel at the typical corner, from wake-up and trim search to a 1% step at 1 nA, with its figures |
| `make test` | the logic's co-simulation smoke test, then `signoff run` on each configuration in `signoff/` |
| `make layout` | the error amplifier's GDS under `build/gds/`, from `layout/error_amp.py` |
| `make devices` | the buffer, select-switch and vint leakage benches at every corner |
| `make crossings` | the short benches at the crossings of supply, temperature and passives, written to `doc/runs/crossings.md` |
| `make mismatch` | trimmed on fifty mismatch samples at ss_cold, written to `doc/runs/mismatch.md` |

`make test` is what CI runs through `.ci/run`, which installs what the build needs, builds the
logic's co-simulation library and the layout from source and then calls `make test`.
Its time is printed at its end. The clean-clone run of this revision took 30 minutes 9 seconds on 8
cores, just over the 30 minutes that CI aims at, and 233 CPU-minutes (175 CPU-minutes on the
previous layout, whose mismatch runs drew other samples), far more than the 150 CPU-minutes that CI
aims at, so a 2-core machine needs about 120 minutes and may reach CI's stop there. The slowest runs are the trimmed samples at tt, 5 to 16 minutes each.
The two sign-off runs go side by side. The channel's benches alone (the run that the results above
come from) took 31 minutes on 7 cores and 217 CPU-minutes, most of it in the thirty runs of
trimmed, each with two searches of about 520 clocks. The loop's supply and temperature row
adds twelve short runs of the loop deck, about 5 CPU-minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: pixel, pixel_column, bias, error_amp, injector, integrator, trim_cmp, channel |
| `rtl/` | channel_ctrl (search, code mux, wake sequencer) and its co-simulation top |
| `benches/` | ngspice decks, one a bench, their fixtures in `benches/common/`, and the loop's equations |
| `layout/` | the error amplifier's klayout.db script |
| `signoff/` | the two sign-off configurations, the copies of the locked limits, the crossing corners in `extra/`, and `pending` |
| `doc/` | datasheet, design review, failures, the loop plan, device notes, the longer runs in `runs/` and the layout picture |
| `tests/cases/` | the logic smoke deck and the planted faults |
