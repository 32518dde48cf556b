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

Every figure below comes from a simulation of the schematic: hand-written transistor blocks with
the kit's junction areas and estimated wire capacitance. No block is drawn yet, and the loop model
is not built, so no figure comes from an extracted layout or from the model.

| figure | tt | ss_hot | ff_cold | limit | run |
|---|---|---|---|---|---|
| loop locked at 3.0 GHz (N = 24) | 1 | 77 ps steady offset, see below | no operating point | 1 | `loop` bench, `make loop` |
| settling from a 0.5 ns phase error | 0.21 us | | | | `loop` bench |
| static phase error | 14.9 ps | 77 ps | | 100 ps | `loop` bench |
| power, both supplies, 200 fF a side | 44.3 mW | 32.0 mW | | 70 mW at tt | `loop` bench |
| CPU time of the loop run | 40 min | 40 min | | 20 min planned | `loop` bench |
| band 0 at vmid (calibration_floor) | 1.012 GHz | 0.565 GHz | 1.736 GHz | 2.0 GHz max | `ring` bench |
| band 31 at vmid (calibration_ceiling) | 7.642 GHz | 4.571 GHz | 12.28 GHz | 4.0 GHz min | `ring` bench |
| lowest frequency, v_i 0.9 to 2.4 V (range_low) | 0.552 GHz | 0.295 GHz | 1.037 GHz | 2.0 GHz max | `ring` bench |
| highest frequency (range_high) | 8.003 GHz | 4.81 GHz | 12.79 GHz | 4.0 GHz min | `ring` bench |
| smallest band overlap | 70.5 % | 71.3 % | 70.0 % | 15 % min | `ring` bench |
| K_I, K_P of the 3.0 GHz band | -698, -366 MHz/V | -460, -235 MHz/V | -952, -511 MHz/V | | `ring` bench |
| pump up/down mismatch, no device mismatch | 0.51 % | 0.23 % | 0.57 % | 5 % | `pump` bench |
| pump mismatch, worst of 20 mismatch samples | 3.03 % | | | 5 % | `pump` bench |
| self-tracking pump current minimum | 1.654 V | 1.601 V | 1.715 V | 1.2 to 2.1 V | `pump` bench |
| current 0.6 V from the minimum, over the minimum | 2.01 | 1.75 | 2.30 | 1.5 min | `pump` bench |
| vmid impedance at 1 MHz and 10 MHz | 21.8, 20.9 ohm | 36.4, 29.8 ohm | 15.1, 15.0 ohm | 100 ohm (plan) | `make vmid` |
| highest ring frequency the divider chain counts | 8.5 GHz | | | 8.4 GHz at tt (plan) | `make divider` |
| highest voltage on an sg13_lv terminal | 1.301 V | | | 1.32 V (plan) | `make divider` |
| output duty cycle at 4.0 GHz into 200 fF | 50.0 % | 50.0 % | 50.0 % | 48 to 52 % (stretch) | `outbuf` bench |

The tt column of the loop comes from `make loop`, recorded in `doc/results/loop_tt.txt`, and the
lock transient below is drawn from the same run by `make plots`. The ss_hot column comes from
`signoff sim signoff/errclk.toml loop --corner ss_hot`, run with the first cut of the TSPC
dividers and before the lock rule took its final
form. That run settled to a steady offset of 77 ps, which the earlier rule, a fixed 50 ps band
around zero, counted as no lock. At ff_cold the whole loop finds no operating point, so the bench
stops there (`doc/design_notes/loop-operating-point-corners.rst`). The ring, pump and outbuf
figures come from their benches under `signoff sim` or by hand at each corner, the vmid impedance
from `make vmid` at tt and the same bench by hand at the corners, and the divider-chain figures
from `make divider` at tt.

![lock transient at tt](doc/lock_transient.png)

The loop run takes about 40 CPU minutes, twice the 20 minutes that the plan allows, because every
one of the 554 PSP MOS devices costs CPU at every step. The items still open, and the reason for
each, are in `signoff/pending`.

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
`make pfd`, `make outbuf`), each with `CORNER=tt`, `ss_hot` or `ff_cold`. `make signoff` runs the
sign-off, and `.ci/run` is what CI runs on every landing.

## Documents

- [doc/blocks.rst](doc/blocks.rst): blocks, ports, encodings and the rules for the control logic.
- [doc/loop_bench.rst](doc/loop_bench.rst): how the transistor loop is started and judged.
- [doc/design_review.rst](doc/design_review.rst): the review findings and what covers each one.
- [doc/design_notes/](doc/design_notes): one short note for each design failure, with its cause
  and fix.
- [doc/results/](doc/results): figures recorded by the make targets.
