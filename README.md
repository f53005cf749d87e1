# binzero

binzero is a zero-bias column readout channel for a low-light image sensor on IHP SG13G2. It holds a
column of sixteen ZBPS pixels at ground, so the selected photodiode works at zero bias and carries
no dark current, and it direct-injects that pixel's photocurrent (50 pA to 50 nA) into a 1 pF
integrating capacitor. The channel is a hard macro with a production offset trim, found by a
successive-approximation search in SystemVerilog and fused by the tester, and it powers down
between rows.

```
 pix0..pix15 (photodiodes)
    |  pixel x16: select switch to col, bypass switch to vss
    v
   col ---+--------------------+------------------------------+
          |                    |                              |
     clamp to vss         Cz into the mirror-side        buffer drain (lv PMOS 0.22/6, well on vint)
     (while run is low)   folding node                        |  source on vint
          |                    |                              |
          +--> error_amp: hv PMOS input at ground, folded cascode -> o1 -> CS stage -> out
               Cc + tracking NMOS (gate on vint) + Rz, 5-bit DAC,  --[gate switch]--> gate
               half-step cell, output preset                       gate hold to vint
                          |                                        |
                     trim_cmp (tm) --> cmp --> channel_ctrl  integrator: Cint 1 pF (cbot pin),
                                      (RTL) --> code, half, run  hv PMOS reset to vdd
```

## Results

Every figure below comes from `signoff run signoff/binzero.toml` on the schematic (no layout is
drawn yet), with junction areas and estimated wire loads. Corners: tt (1.2 V, 27 C), ss_cold (1.08 V,
0 C), ff_hot (1.32 V, 70 C). Rows with samples give the worst of ten mismatch samples. Open rows are
listed with their reasons in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| channel_tt: whole channel, charge error at 1 nA | 5 % | 1.17 | | | met |
| channel_step: settling to 10% of a 1% step at 1 nA | 300 us | 28.8 | 9.0 | 280.5 | met |
| vph_50p: \|Vph\| at 50 pA after trim | 1.5 mV | 0.71 | 0.83 | 1.38 | met |
| vph_50n: \|Vph\| at 50 nA after trim | 1.5 mV | 1.37 | 1.51 | 2.22 | open |
| ierr_50p: injected-current error at 50 pA | 5 % | 1.38 | 1.45 | 103.7 | open |
| ierr_50n: injected-current error at 50 nA | 5 % | 1.10 | 1.07 | 1.32 | met |
| ierr_1p: injected-current error at 1 pA (stretch) | 10 % | 186 | 40 | 1455 | missed |
| pm_1p: loop phase margin at 1 pA | 45 deg | 68.8 | 31.2 | 70.6 | open |
| pm_100n: loop phase margin at 100 nA | 45 deg | 48.7 | 50.1 | 49.3 | met |
| settle: 1% settling after 50 nA to 50 pA | 300 us | 439 | 231 | 927 | open |
| wake: wake-up at 1 nA | 30 us | 27.4 | 38.8 | 6.6 | open |
| idd_active: active supply, reference included | 8 uA | 7.23 | | | met |
| idd_pd: power-down supply | 100 nA | | | 68.1 | met |
| pm_sweep: least margin, 1 pA to 100 nA | 45 deg | 15.5 | 11.2 | 28.6 | open |
| wake_col_peak: column peak at wake-up | 5 mV | 23.8 | 21.3 | 24.3 | open |
| trim_residual: trim residual in steps | +/- 0.55 | -0.33 to 0.32 | -0.72 to 0.50 | -0.35 to 0.61 | open |
| model, logic bench, reset test, flow | | | | | not built |

The last three rows are the project's own. The untrimmed offset is reported, not bound: `trimmed`
prints it as `vos_untrimmed_mv` for each sample.

## Use

The project needs the sign-off command `signoff`, the kit under `$PDK_ROOT` (ihp-sg13g2), ngspice
with XSPICE and d_cosim, Verilator and GNU make. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on the pending list, which `make test`
prints at its end.

| Command | What it does |
|---|---|
| `make sim` | main job: the whole channel at the typical corner, from wake-up and trim search to a 1% step at 1 nA, with its figures |
| `make test` | the logic's co-simulation smoke test, then `signoff run` on each configuration in `signoff/` |
| `make devices` | the buffer and select-switch device benches at every corner |

`make test` is what CI runs through `.ci/run`, which installs what the build needs, builds the logic's co-simulation library from source and then calls `make test`. A run of `.ci/run` on a clean clone with an empty HOME took 7 minutes on 8 cores and ended in SIGNOFF OPEN. In a clone with no `../shared/lock` beside it, the lock check is not applicable.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: pixel, pixel_column, bias, error_amp, injector, integrator, trim_cmp, channel |
| `rtl/` | channel_ctrl (search, code mux, wake sequencer) and its co-simulation top |
| `benches/` | ngspice decks, one a bench, and their fixtures in `benches/common/` |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and `pending` |
| `doc/` | device benches, design review, failures |
| `tests/cases/` | the logic smoke deck |
