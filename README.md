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

RESULTS_TABLE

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
