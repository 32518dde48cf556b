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

CI on a clean clone of 6981905 (`.ci/run` with an empty HOME) signed off the drawn ring
(`SIGNOFF PASS`: DRC, LVS, extraction and its row) and the whole IP (`SIGNOFF PASS`): 41 of 41 spec
items, at tt, ss_hot and ff_cold where each applies, and its three planted faults caught. That run
took 35 min 17 s of wall time and 217.3 CPU minutes, of which its 299 ngspice runs took 12478 CPU s
(`doc/results/runs.rst`). It is over the 150 CPU minutes that a 2-core machine allows
(`signoff/pending`, ci_cpu_time). Its wall time is inside the 60-minute limit and over the
30-minute aim; earlier runs of the same CI on this machine took 71 min 56 s and 437.7 CPU minutes
(9225df9) and 78 min 26 s and 476.6 CPU minutes (17bdb81), and the ring bench took 2659 CPU s in
the first of them against 1353 s in this one, so ci_wall_time stays in `signoff/pending`. The table below was written by
`scripts/results_table.py` from the values of 6981905. ring_osc is the one drawn block, and every
bench that holds it simulates its extracted layout beside the schematics of the other blocks. The
full datasheet is [doc/datasheet.rst](doc/datasheet.rst), and the make-target records are in
`doc/results/`.

<!-- results table: written by scripts/results_table.py from a sign-off run's values.csv -->
| row | figure | tt | ss_hot | ff_cold | limit | source | run |
|---|---|---|---|---|---|---|---|
| startup_settling | worst bias current error 3 us after both supplies ramp from zero in 1 us, with no shunt, gmin or nodeset | 0.0787 | 0.3286 | 0.1089 | 5 % max | extracted ring tails | `startup` bench, CI on 6981905 |
| startup_bias_share | lowest bias current after the supply ramp as a share of its design value, so that a bias left in its zero-current state fails | 99.88 | 63.55 | 77.71 | 40 % min | extracted ring tails | `startup` bench, CI on 6981905 |
| level_up_match | largest up-to-dn delay difference of the two level shifters into the pumps, either edge | 5.3 | 11.7 | 7.6 | 20 ps max | schematic | `level_up` bench, CI on 6981905 |
| pump_st_floor | self-tracking pump current at its minimum at M = 6, planned at 6 x 5 uA to place the zero at a sixth of the crossover | 30.42 | 33.56 | 31.93 | 20 uA min, 45 uA max | schematic | `pump` bench, CI on 6981905 |
| vmid_excursion | largest move of vmid from its mean in the ten-cycle run on transistors, under the proportional pump's pulses | 4.036 | 3.738 | 3.88 | 20 mV max | settling run (behavioural ring) and ten-cycle run (extracted ring) | `loop` bench, CI on 6981905 |
| wake_first_error | largest first phase error after a wake, bounded over one ring period of the ring's phase at the release, at N = 16, 24 and 32 | 534.7 | 886.1 | 467.4 | 1200 ps max | model fitted to blocks with the extracted ring | `model` bench, CI on 6981905 |
| wake_window_margin | smallest distance by which that bounded first error lies inside the PFD's phase-good window at the corner, at N = 16, 24 and 32 | 120.3 | 68.89 | 17.63 | 0 ps min | model fitted to blocks with the extracted ring | `model` bench, CI on 6981905 |
| wake_phase_good | longest run of low phase_good samples after a wake, at N = 16, 24 and 32 | 0 | 0 | 0 | 0 max | model fitted to blocks with the extracted ring | `model` bench, CI on 6981905 |
| range_low | lowest frequency of the lowest band with the integral voltage within 0.9 to 2.4 V | 0.5471 | 0.3072 | 0.9958 | 2 GHz max | extracted ring | `ring` bench, CI on 6981905 |
| range_high | highest frequency of the highest band with the integral voltage within 0.9 to 2.4 V | 9.016 | 5.422 | 14.39 | 4 GHz min | extracted ring | `ring` bench, CI on 6981905 |
| band_overlap | smallest overlap of adjacent bands within 0.9 to 2.4 V, as a share of the lower band's span | 70.2 | 72.67 | 67.35 | 15 % min | extracted ring | `ring` bench, CI on 6981905 |
| calibration_floor | band 0 with the integral voltage at vmid, where band search counts | 1.016 | 0.6134 | 1.632 | 2 GHz max | extracted ring | `ring` bench, CI on 6981905 |
| calibration_ceiling | highest band with the integral voltage at vmid, where band search counts | 8.588 | 5.177 | 13.71 | 4 GHz min | extracted ring | `ring` bench, CI on 6981905 |
| static_phase_error | mean reference-to-feedback edge offset in lock, magnitude, untrimmed | 6.392 | 21.05 | 1.061 | 100 ps max | settling run (behavioural ring) and ten-cycle run (extracted ring) | `loop` bench, CI on 6981905 |
| pump_mismatch | worst up/down current mismatch of either pump over 0.3 V either side of the lock point (the self-tracking pump's current minimum), untrimmed, every mismatch sample | 2.478 (worst of 20 samples) | not sampled | not sampled | 5 % max | schematic | `pump` bench, CI on 6981905 |
| pump_mismatch_corners | the same mismatch without device mismatch, at every corner | 0.357 | 0.631 | 0.238 | 5 % max | schematic | `pump` bench, CI on 6981905 |
| pump_minimum | output voltage of the self-tracking pump's current minimum, which leaves 0.3 V either side inside the integral window | 1.644 | 1.595 | 1.698 | 1.2 V min, 2.1 V max | schematic | `pump` bench, CI on 6981905 |
| pump_square_law | self-tracking pump current 0.6 V from its minimum, smaller side, over the current at the minimum | 2.138 | 1.636 | 2.75 | 1.5 min | schematic | `pump` bench, CI on 6981905 |
| reference_spur | first reference spur at 3.0 GHz from the locked control-voltage ripple and the measured oscillator gains | -54.8 | -53.96 | -55.82 | -30 dBc max | extracted ring | `spur` bench, CI on 6981905 |
| jitter | integrated jitter from 10 kHz to 62.5 MHz at 3.0 GHz, estimated from .noise and impulse sensitivity | 6.244 | 7.673 | 6.39 | 8 ps max | model fitted to blocks with the extracted ring | `model` bench, CI on 6981905 |
| relock_n16 | time to 50 ps phase error after 20 us of standby at N = 16 | 0.132 | 0.324 | 0.428 | 1.5 us max | model fitted to blocks with the extracted ring | `model` bench, CI on 6981905 |
| relock_n32 | time to 50 ps phase error after 20 us of standby at N = 32 | 0.14 | 0.172 | 0.372 | 1.5 us max | model fitted to blocks with the extracted ring | `model` bench, CI on 6981905 |
| phase_margin_n16 | phase margin at N = 16 at the lock point that calibration leaves | 68.84 | 65.4 | 62.59 | 50 deg min | model fitted to blocks with the extracted ring | `model` bench, CI on 6981905 |
| phase_margin_n32 | phase margin at N = 32 at the lock point that calibration leaves | 71.01 | 65.76 | 64.88 | 50 deg min | model fitted to blocks with the extracted ring | `model` bench, CI on 6981905 |
| bandwidth_low | smallest closed-loop -3 dB bandwidth at the lock point over N = 16 to 32 and the bands that calibration picks | 4.316 | 4.768 | 3.548 | 1.5 MHz min | model fitted to blocks with the extracted ring | `model` bench, CI on 6981905 |
| bandwidth_high | largest closed-loop -3 dB bandwidth at the lock point over N = 16 to 32 and the bands that calibration picks | 5.196 | 5.678 | 4.257 | 6 MHz max | model fitted to blocks with the extracted ring | `model` bench, CI on 6981905 |
| crossover_low | smallest open-loop unity-gain frequency at the lock point over N = 16 to 32 and the bands that calibration picks | 3.059 | 3.128 | 2.488 | 1.5 MHz min | model fitted to blocks with the extracted ring | `model` bench, CI on 6981905 |
| crossover_high | largest open-loop unity-gain frequency at the lock point over N = 16 to 32 and the bands that calibration picks | 3.639 | 3.63 | 2.984 | 6 MHz max | model fitted to blocks with the extracted ring | `model` bench, CI on 6981905 |
| cold_start | 1 when cold start, band search and centring reach lock at every N from 16 to 32 | 1 | 1 | 1 | 1 min | model fitted to blocks with the extracted ring | `model` bench, CI on 6981905 |
| lock_typical | 1 when the transistor loop settles at 3.0 GHz and holds lock to the end of the run | 1 |  |  | 1 min | settling run (behavioural ring) and ten-cycle run (extracted ring) | `loop` bench, CI on 6981905 |
| lock_corners | the same lock at every corner | 1 | 1 | 1 | 1 min | settling run (behavioural ring) and ten-cycle run (extracted ring) | `loop` bench, CI on 6981905 |
| model_agreement | largest difference of model and transistors on the phase-step response, as a share of the step | 3.918 | 4.078 | 8.372 | 20 % max | settling run (behavioural ring) and ten-cycle run (extracted ring) | `loop` bench, CI on 6981905 |
| power | both supplies at 3.0 GHz in lock, output buffer loaded with 200 fF per side | 37.31 |  |  | 70 mW max | settling run (behavioural ring) and ten-cycle run (extracted ring) | `loop` bench, CI on 6981905 |
| logic_bench | failed checks of the self-checking logic bench | 0 |  |  | 0 max | model and RTL in Icarus | `logic` bench, CI on 6981905 |
| logic_no_fit | 1 when a reference that no band fits ends calibration with its failure flag and no lock | 1 |  |  | 1 min | model and RTL in Icarus | `logic` bench, CI on 6981905 |
| logic_reset | outputs still unknown after reset | 0 |  |  | 0 max | model and RTL in Icarus | `logic` bench, CI on 6981905 |
| slack_setup_slow | worst setup slack at the slow corner with a 5% derate | 1.281 |  |  | 0 ns min | routed controller layout | `flow` bench, CI on 6981905 |
| slack_hold_slow | worst hold slack at the slow corner with a 5% derate | 0.3021 |  |  | 0 ns min | routed controller layout | `flow` bench, CI on 6981905 |
| slack_setup_fast | worst setup slack at the fast corner with a 5% derate | 1.58 |  |  | 0 ns min | routed controller layout | `flow` bench, CI on 6981905 |
| slack_hold_fast | worst hold slack at the fast corner with a 5% derate | 0.1172 |  |  | 0 ns min | routed controller layout | `flow` bench, CI on 6981905 |
| routed_clean | detailed-routing and antenna violations of the routed logic | 0 |  |  | 0 max | routed controller layout | `flow` bench, CI on 6981905 |
| duty_cycle | output duty cycle at 4.0 GHz into 200 fF per side | 50 | 50 | 50 | 48 % min, 52 % max, stretch | schematic | `outbuf` bench, CI on 6981905 |
| coldstart_time | slowest cold start to lock over N = 16 to 32 | 12.36 | 12.08 | 12.27 | 20 us max, stretch | model fitted to blocks with the extracted ring | `model` bench, CI on 6981905 |
| tracking_speedup | settling time saved by the self-tracking pump against a constant pump with the same lock-point current | -1.026e-11 | 4.444 | -1.577e-12 | 30 % min, stretch | model fitted to blocks with the extracted ring | `model` bench, CI on 6981905 |
<!-- end of results table -->

Beside the rows, the same run gave these figures:

| figure | value | source | run |
|---|---|---|---|
| ring_osc area | 31680 um2 (288 x 110 um) | drawn layout | `signoff/errclk_ring.toml`, CI on 0f660d0 |
| drawn ring, band 31 with v_i and v_p at vdd/2 | 8.59, 5.18, 13.71 GHz at tt, ss_hot, ff_cold | extracted layout | `ring_drawn` bench, CI on 6981905 |
| ngspice CPU time by bench | loop 3999 s, model 3650 s, logic 1369 s (with its fault rerun), ring 1353 s, spur 1271 s, pump 564 s, others 272 s | | `build/runs.rst` of CI on 6981905, kept in `doc/results/runs.rst` |

The loop's figures come from two runs of the loop bench at N = 24. The settling run has the PFD,
level_up, both pumps, bias_gen and the loop filter on transistors, with a behavioural oscillator
and dividers fitted at the corner, so it uses the extracted ring through that fit. The ten-cycle run
has every block on transistors with the extracted ring. The static phase error in the table is the
settling run's, with its behavioural oscillator and dividers. The whole transistor loop (`make loop`,
doc/results/loop_<corner>.txt on dc77e73) gives 29.6 ps at tt and 14.2 ps at ff_cold, and at ss_hot
it had not settled within its 0.6 us run. The jitter estimate is 7.78 ps at ss_hot on 0f660d0
and 7.67 ps on 9225df9, 2.7 and 4.1 % under its 8 ps limit, after R_P was raised from 2.0 to 2.3 kohm to widen the loop
(doc/design_notes/loop-bandwidth-jitter.rst). bw_max at ss_hot then sits 5 % under its 6 MHz limit.

The lock transient is the loop bench's settling run at tt and the tuning curves the ring bench at
tt, both from CI on 0f660d0 with the extracted ring. The phase noise by source is the ss_hot
estimate of `make model CORNER=ss_hot` on 45dad9d, equal to that of CI.

![lock transient at tt](doc/lock_transient.png)

![tuning curves](doc/tuning_curves.png)

![phase noise at the worst corner](doc/phase_noise.png)

![ring_osc layout](doc/ring_osc_layout.png)

## Running it

You need the tools of this machine image: `ngspice` (45, with the OSDI models of the kit), the
IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with the packages of `requirements.txt`, and
`signoff`, the project's sign-off command, and gdstk for the ring's layout script.
`signoff run signoff/errclk.toml` runs every bench at the typical, slow and fast corners and holds
each figure to the specification, and `signoff run signoff/errclk_ring.toml` signs off the drawn
ring alone (DRC, LVS, extraction and its own row). Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`, which lists every figure not yet met and every part not yet
built, with its reason.

Run the main job, the whole loop on transistors at 3.0 GHz at the typical corner (20 to 40 CPU
minutes):

```
make loop
```

Build the ring's layout and the extracted netlist that the benches simulate, before any sign-off
run:

```
make layout
make extract
```

Run the tests:

```
make test
```

`make loop` prints the figures and records them in `doc/results/loop_tt.txt`. `make loop-runs`
runs the loop bench that sign-off runs, a settling run with a behavioural oscillator and dividers
and then ten reference cycles with every block on transistors, and records it in
`doc/results/loop_runs_tt.txt`. Other targets run single benches by hand and record them the same
way in `doc/results/` (`make model`, `make wake`, `make startup`, `make level_up`, `make ring`,
`make pump`, `make spur`, `make vmid`, `make filter`, `make divider`, `make tspc`, `make pfd`, `make outbuf`,
`make msel`, `make flow`), each with `CORNER=tt`, `ss_hot`, `ff_cold` or one of the crossings
`ss_cold`, `ff_hot_low`, `ff_passives_slow` and `ss_passives_fast`. `make pump` also runs the
pumps' wake and lock transients, which no sign-off row reads and which sign-off leaves out.
`make ring-drawn` and `make ring-ratio` run the extracted ring alone and against its schematic.
`make logic` runs the controller cases, `make tuning` draws the tuning curves and
`make layout-png` draws the layout. `make signoff` runs the sign-off, and `.ci/run` is what CI
runs on every landing.

Every deck of more than one block starts the way the chip does, by a power-up from zero supplies
with the controls held as the controller holds them in reset or standby, and goes on into its own
sequence in the same run (`python/errclk/start.py`, design note `one-start.rst`). No deck is
seeded, retried or nudged. Each ngspice run prints how far its transient reached and its CPU time,
and `.ci/run` collects them into a table of decks with the CPU time of each bench
(`scripts/run_table.py`, kept from a CI run in `doc/results/runs.rst`).

Sign-off also plants four faults, each a patch in `tests/faults/` that it applies to a copy of
the project: a lock detector that counts one good cycle short (the logic bench must fail), a
pump_st whose output mirrors have four times their fingers (the pump bench's floor current,
pump_st_floor, must fail), a pump_prop whose pfet mirror has 50 fingers against the nfet's 47
(the pump mismatch must fail), and a ring layout whose tail collectors lose their via to the pair
emitters (LVS of the drawn ring must fail).

## Documents

- [doc/blocks.rst](doc/blocks.rst): blocks, ports, encodings and the rules for the control logic.
- [doc/datasheet.rst](doc/datasheet.rst): every figure at each corner, with its source and run.
- [doc/loop_bench.rst](doc/loop_bench.rst): how the transistor loop is started and judged, and the
  reference-spur estimate.
- [doc/flow.rst](doc/flow.rst): the controller's OpenROAD flow and its timing.
- [doc/model.rst](doc/model.rst): the loop model and how it is fitted to the blocks.
- [doc/controller.rst](doc/controller.rst): the controller, its registers and its cases.
- [doc/jitter.rst](doc/jitter.rst): the jitter estimate at the worst corner
  (doc/phase_noise.png).
- [doc/tuning_curves.png](doc/tuning_curves.png): the ring's tuning curves.
- [doc/design_notes/ring-layout.rst](doc/design_notes/ring-layout.rst): the drawn ring, its node
  wiring and the failures met while drawing it (doc/ring_osc_layout.png).
- [doc/design_review.rst](doc/design_review.rst): the review findings and what covers each one.
- [doc/design_notes/](doc/design_notes): one short note for each design failure, with its cause
  and fix.
- [doc/results/](doc/results): figures recorded by the make targets.
