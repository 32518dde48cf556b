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

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure at tt, ss_hot and
ff_cold with its source and the run that made it. ring_osc is the one drawn block
(doc/ring_osc_layout.png). Every bench that holds the ring (ring, model, loop, spur, start-up)
simulates its extracted layout, and every other block is its schematic. The full output of each
recorded run is in `doc/results/`.

In short, at tt the loop bench's settling run locks at 3.0 GHz with a static phase error of
4.2 ps, its ten transistor cycles draw 37.3 mW, and the model and the transistors agree within
7.2 % on the phase-step response. The drawn ring passes DRC and LVS, and every ring row holds at
every corner on its extracted netlist. The model bench at tt prints margins, bandwidths and a
jitter estimate inside their limits, but then fails because its transistor wake run stops in its
transient, and the logic bench, which fits its model with the same run, gives no figure. At
ss_hot and ff_cold the model's ring fit misses its own checks on the extracted ring, so the model
and loop benches stop there before their rows. `signoff/pending` lists every such item with its
reason.

| figure | tt | ss_hot | ff_cold | limit | source | run |
|---|---|---|---|---|---|---|
| ring_osc area, wiring capacitance | 31680 um2 (288 x 110 um), 1437 fF | | | | extracted layout | `signoff/errclk_ring.toml` |
| drawn ring, band 31 with v_i and v_p at vdd/2 | 8.59 GHz | 5.17 GHz | 13.7 GHz | 4.0 GHz min | extracted layout | `ring_drawn` bench |
| lowest, highest frequency, v_i 0.9 to 2.4 V | 0.548, 9.01 GHz | 0.292, 5.39 GHz | 1.03, 14.4 GHz | 2.0 max, 4.0 min | extracted layout | `ring` bench |
| band 0, band 31 at vmid | 1.02, 8.63 GHz | 0.566, 5.12 GHz | 1.74, 13.9 GHz | 2.0 max, 4.0 min | extracted layout | `ring` bench |
| smallest band overlap | 69.7 % | 73.0 % | 67.4 % | 15 % min | extracted layout | `ring` bench |
| K_I, K_P of the 3.0 GHz band | -793, -416 MHz/V | -563, -287 MHz/V | -1022, -545 MHz/V | | extracted layout | `ring` bench |
| locked, static phase error at 3.0 GHz | yes, 4.2 ps | no figure (ring fit) | no figure (ring fit) | 100 ps max | extracted ring, settling run | `loop` bench |
| model against transistors on a phase step | 7.2 % | no figure | no figure | 20 % max | extracted ring and model | `loop` bench |
| power, both supplies, 200 fF a side | 37.3 mW | | | 70 mW max | extracted ring, ten-cycle run | `loop` bench |
| CPU time of the loop bench | 1216 s | stopped at the ring fit | stopped at the ring fit | | | `loop` bench |
| phase margin, N = 16 and 32 | 68.6, 72.0 deg+ | 69.6, 69.6 deg* | 58.4, 65.7 deg* | 50 deg min | model | `model` bench |
| bandwidth, lowest and highest | 3.92, 4.42 MHz+ | 4.24, 4.69 MHz* | 3.13, 3.42 MHz* | 1.5 to 6 MHz | model | `model` bench |
| crossover, lowest and highest | 2.77, 3.19 MHz+ | 2.89, 3.14 MHz* | 2.20, 2.37 MHz* | 1.5 to 6 MHz | model | `model` bench |
| relock after 20 us standby, N = 16 and 32 | no figure (wake run) | 0.80, 0.85 us* | 0.46, 0.47 us* | 1.5 us max | model | `model` bench |
| cold start locks at every N, slowest | yes, 12.4 us+ | yes, 12.6 us* | yes, 12.2 us* | yes, 20 us (stretch) | model, RTL in Icarus | `model` bench |
| integrated jitter at 3.0 GHz | 5.78 ps+ | 6.28 ps* | estimate refused (ISF check)* | 8 ps max | model (estimate) | `model` bench |
| reference spur at 3.0 GHz | -59.9 dBc | -58.9 dBc | no figure (no operating point) | -30 dBc max | extracted ring | `spur` bench |
| pump mismatch, no device mismatch | 0.35 % | 0.62 % | 0.24 % | 5 % max | schematic | `pump` bench |
| level_up up-to-dn delay difference | 5.0 ps | 12.1 ps | 7.4 ps | 20 ps (project) | schematic | `level_up` bench |
| bias currents 3 us after the supply ramp | 0.079 % | 0.328 % | 0.108 % | 5 % (project) | extracted ring tails | `startup` bench |
| logic bench failures, no-fit flagged, unknowns after reset | no figure (wake run) | | | 0, 1, 0 | model and RTL | `logic` bench |
| controller slack, setup and hold (slow; fast) | 1.28, 0.30 ns; 1.58, 0.12 ns | | | 0 min | routed layout | `flow` bench |

Figures without a mark come from CI on a fresh clone of c6827d9, with the drawn ring extracted.
Figures marked + were printed by the model bench at tt in that run, which then failed because its
transistor wake run stopped with a time-step failure in bias_gen after 33 ns, so they are not
signed off; the logic bench fits its model with the same wake run and gave no figure either.
Figures marked * come from the first-cut schematic, before the ring was drawn, and are not signed
off (`make model CORNER=ss_hot` and `CORNER=ff_cold` by hand on 0b30288). The level_up bench holds
no ring, so its figures are those of CI on 371b24c; the start-up, pump and flow figures of the run
on c6827d9 equal those of that run. That run of `.ci/run` took 35 min 19 s of wall time and
165.4 CPU minutes, over the 150 CPU minutes of its budget (`signoff/pending`, ci_cpu_time), and
ended with the drawn ring's configuration at SIGNOFF PASS and the whole IP's at SIGNOFF OPEN.

The three plots below were made on the first-cut schematic, before the ring was drawn.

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
`make pump`, `make spur`, `make vmid`, `make divider`, `make tspc`, `make pfd`, `make outbuf`,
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
