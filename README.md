# errclk

errclk is a forwarded-clock PLL for the transmit side of a die-to-die link on IHP SG13G2. It
multiplies a 125 MHz reference by N = 16 to 32 (steps of 4) to 2.0 to 4.0 GHz. The integral path
is a self-tracking charge pump with no amplifier, whose current is lowest at the lock point and
grows with the square of the distance from it, so the loop widens during acquisition and relock.
The oscillator is a three-stage CML ring on npn13G2 with 32 bands of switched rsil load legs.
Two HBT divide-by-2 stages, a CML-to-CMOS stage and a TSPC divide-by-M (M = N/4) close the loop.
Analog blocks run from 3.3 V and the PFD, the TSPC dividers and the logic from 1.2 V.

```
 ref ─►┌─────┐ up,dn ┌────────┐   ┌─────────┐ vp ┌─────────────┐   ┌──────────┐
       │ pfd ├──────►│level_up├─┬►│pump_prop├───►│             │   │cml_outbuf├─► outp/outn
 fb ──►└─────┘ 1.2 V └────────┘ │ └─────────┘    │  ring_osc   ├─┬►└──────────┘  200 fF each
  ▲                 3.3 V       └►┌─────────┐ vi │  3 stages   │ │
  │                               │ pump_st ├─┬─►│  32 bands   │ │
  │                               └─────────┘ │  └──────▲──────┘ │
  │                          loop_filter: C_I ┘  ring_bias (replica)
  │   ┌──────────┐   ┌───────────┐   ┌────────┐   ┌────────┐     │
  └───┤tspc_divm │◄──┤cml_to_cmos│◄──┤cml_div2│◄──┤cml_div2│◄────┘
 fb   │ ÷4..÷8   │   └───────────┘   └────────┘   └────────┘
      └────┬─────┘
           └► tspc_div2 ─► fb2 (band counter)
```

The blocks and their ports are listed in [doc/blocks.rst](doc/blocks.rst). Each leaf block is one
hand-written subcircuit in `spice/`, and `spice/errclk.spice` connects them.

## Results

Each figure names the run that made it and its source: the loop model fitted to the transistor
blocks (model) or a simulation of the schematic (schematic), which has hand-written transistor
blocks with the kit's junction areas and estimated wire capacitance. No block is drawn yet, so no
figure comes from an extracted layout. The figures are from recorded runs, most of them
in doc/results/ (the outbuf run has no recorded file), and CI reruns these runs.

| figure | tt | ss_hot | ff_cold | limit | source | run |
|---|---|---|---|---|---|---|
| phase margin, N = 16 (pm_n16) | 70.1 deg | 69.7 deg | 59.0 deg | 50 deg min | model | `python3 benches/loop/loop.py model` |
| phase margin, N = 32 (pm_n32) | 71.7 deg | 69.7 deg | 66.0 deg | 50 deg min | model | `python3 benches/loop/loop.py model` |
| closed-loop bandwidth, lowest and highest N | 3.56, 3.79 MHz | 4.21, 4.64 MHz | 3.10, 3.38 MHz | 1.5 to 6 MHz | model | `python3 benches/loop/loop.py model` |
| crossover, lowest and highest N | 2.57, 2.78 MHz | 2.87, 3.11 MHz | 2.18, 2.35 MHz | 1.5 to 6 MHz | model | `python3 benches/loop/loop.py model` |
| relock after wake, N = 16 and 32 | 0.36, 0.13 us | not measured, wake run has no operating point | not measured, wake run has no operating point | 1.5 us | model | `python3 benches/loop/loop.py model` |
| cold start locked at every N (coldstart_locked) | 1 | 1 | 1 | 1 | model | `python3 benches/loop/loop.py model` |
| cold start time (coldstart_us) | 12.36 us | 12.50 us | 12.23 us | 20 us | model | `python3 benches/loop/loop.py model` |
| rms jitter at 3.0 GHz (jitter_rms_ps) | 5.72 ps | not measured, no operating point | 6.33 ps | 8 ps | model | `python3 benches/loop/loop.py model` |
| relock speed-up of the self-tracking pump (st_speedup_pct) | -2.3 % | not measured | not measured | 30 % min | model | `python3 benches/loop/loop.py model` |
| loop locked at 3.0 GHz (N = 24) | 1 | not run | not run | 1 | schematic, settling run | `python3 benches/loop/loop.py loop` |
| static phase error | 57.06 ps | not run | not run | 100 ps (50 ps design target) | schematic, settling run | `python3 benches/loop/loop.py loop` |
| step error, model against settling run (step_error_pct) | 65.16 % | not run | not run | 20 % | schematic, settling run | `python3 benches/loop/loop.py loop` |
| power, both supplies, 200 fF a side | 37.71 mW | not run | not run | 70 mW | schematic, ten-cycle run | `python3 benches/loop/loop.py loop` |
| CPU time, settling run and ten-cycle run | 1142 s, 670 s | not run | not run | | schematic | `python3 benches/loop/loop.py loop` |
| whole transistor loop (first-cut blocks): locked, static phase error, power, CPU | 1, 14.94 ps, 44.33 mW, 2404 s | | | | schematic | `python3 benches/loop/loop.py` |
| start-up: worst current error 3 us after the supply ramp (bias_error_pct) | 0.079 % | 0.328 % | 0.108 % | 5 % | schematic | `python3 benches/startup/startup.py` |
| level_up up-to-dn delay difference (delay_mismatch_ps) | 4.6 ps | 6.2 ps | 2.9 ps | 20 ps | schematic | `python3 benches/level_up/level_up.py` |
| highest ring frequency the divider chain counts | 8.50 GHz | 5.50 GHz | not run | band 31 plus 10 % (8.40, 5.03 GHz) | schematic | `python3 benches/divider/chain.py` |
| highest voltage on an sg13_lv terminal | 1.297 V | 1.228 V | not run | 1.320, 1.254 V | schematic | `python3 benches/divider/chain.py` |
| controller cases failed, no-fit flagged, unknowns after reset | 0, 1, 0 | | | 0, 1, 0 | schematic | `python3 benches/logic/logic.py` |
| band 0 at vmid (calibration_floor) | 1.012 GHz | 0.565 GHz | 1.736 GHz | 2.0 GHz max | schematic | `ring` bench |
| band 31 at vmid (calibration_ceiling) | 7.642 GHz | 4.571 GHz | 12.28 GHz | 4.0 GHz min | schematic | `ring` bench |
| lowest frequency, v_i 0.9 to 2.4 V (range_low) | 0.552 GHz | 0.295 GHz | 1.037 GHz | 2.0 GHz max | schematic | `ring` bench |
| highest frequency (range_high) | 8.003 GHz | 4.81 GHz | 12.79 GHz | 4.0 GHz min | schematic | `ring` bench |
| smallest band overlap | 70.5 % | 71.3 % | 70.0 % | 15 % min | schematic | `ring` bench |
| K_I, K_P of the 3.0 GHz band | -698, -366 MHz/V | -460, -235 MHz/V | -952, -511 MHz/V | | schematic | `ring` bench |
| pump up/down mismatch, no device mismatch | 0.51 % | 0.23 % | 0.57 % | 5 % | schematic | `pump` bench |
| pump mismatch, worst of 20 mismatch samples | 3.03 % | | | 5 % | schematic | `pump` bench |
| self-tracking pump current minimum | 1.654 V | 1.601 V | 1.715 V | 1.2 to 2.1 V | schematic | `pump` bench |
| current 0.6 V from the minimum, over the minimum | 2.01 | 1.75 | 2.30 | 1.5 min | schematic | `pump` bench |
| vmid impedance at 1 MHz and 10 MHz | 21.8, 20.9 ohm | 36.4, 29.8 ohm | 15.1, 15.0 ohm | 100 ohm (plan) | schematic | `make vmid` |
| output duty cycle at 4.0 GHz into 200 fF | 50.0 % | 50.0 % | 50.0 % | 48 to 52 % (stretch) | schematic | `outbuf` bench |

The whole transistor loop at tt was run with the first-cut blocks, before level_up, pump_st and
bias_gen were rebuilt, and takes 40 CPU minutes. The loop is now judged from two shorter runs, a
settling run with a behavioural oscillator and dividers and ten cycles with every block on
transistors (doc/loop_bench.rst). Its static phase error at tt is above the 50 ps design target,
and its proportional correction is about half the model's, because the rebuilt level_up passes
only part of the up-to-dn difference (doc/design_notes/loop-proportional-charge.rst). The wake
run finds no operating point at ss_hot and ff_cold, so the model's relock rows are missing there.
The items still open, and the reason for each, are in `signoff/pending`.

![lock transient at tt](doc/lock_transient.png)

![tuning curves](doc/tuning_curves.png)

![phase noise at the worst corner](doc/phase_noise.png)

## Running it

You need the tools of this machine image: `ngspice` (45, with the OSDI models of the kit), the
IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with the packages of `requirements.txt`, and
`signoff`, the project's sign-off command. `signoff run signoff/errclk.toml` runs every bench at
the typical, slow and fast corners and holds each figure to the specification. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`, which lists every figure not yet met and every part not yet
built, with its reason.

Run the main job, the whole transistor loop at 3.0 GHz at the typical corner:

```
make loop
```

Run the tests:

```
make test
```

`make loop` prints the figures and records them in `doc/results/loop_tt.txt`. Other targets run
single benches by hand (`make ring`, `make pump`, `make vmid`, `make divider`, `make tspc`,
`make pfd`, `make outbuf`, `make model`, `make wake`, `make startup`, `make level_up`), each with
`CORNER=tt`, `ss_hot` or `ff_cold`. `make logic` runs the controller cases and `make tuning`
draws the tuning curves. `make signoff` runs the
sign-off, and `.ci/run` is what CI runs on every landing.

## Documents

- [doc/blocks.rst](doc/blocks.rst): blocks, ports, encodings and the rules for the control logic.
- [doc/loop_bench.rst](doc/loop_bench.rst): how the transistor loop is started and judged.
- [doc/model.rst](doc/model.rst): the loop model and how it is fitted to the blocks.
- [doc/controller.rst](doc/controller.rst): the controller, its registers and its cases.
- [doc/jitter.rst](doc/jitter.rst): the jitter estimate at the worst corner
  (doc/phase_noise.png).
- [doc/tuning_curves.png](doc/tuning_curves.png): the ring's tuning curves.
- [doc/design_review.rst](doc/design_review.rst): the review findings and what covers each one.
- [doc/design_notes/](doc/design_notes): one short note for each design failure, with its cause
  and fix.
- [doc/results/](doc/results): figures recorded by the make targets.
