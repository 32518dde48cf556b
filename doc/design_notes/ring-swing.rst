Running swing of the ring
=========================

The replica in ``ring_bias`` sets the tail current so that one side of a fully switched stage
drops 0.35 V across its load. The running ring swings only about half of that. The ring bench
prints the single-ended peak-to-peak swing of ``outp`` at vmid in every band, and the schematic
runs of ``signoff sim signoff/errclk.toml ring`` (recorded in ``doc/results/ring_<corner>.txt``)
give these figures.

=========  ==================  ===================  ==================
corner     smallest swing (V)  largest swing (V)    3.0 GHz band (V)
=========  ==================  ===================  ==================
tt         0.168               0.194                0.169 (band 9)
ss_hot     0.153               0.174                0.153 (band 19)
=========  ==================  ===================  ==================

The swing is set by the ring itself, not by the bias. Each stage's input swings about 0.34 V
differential peak to peak, over 12 Vt, so the pairs switch their whole tail current, but the load
cannot follow. A three-stage ring oscillates where each stage shifts the phase by 60 degrees,
which for an RC load means omega R C = sqrt(3) and a load impedance of R / 2 at the oscillation
frequency. The harmonics of the switched current see even less, so the output is nearly a sine. In
band 9 at tt (``python3 benches/ring/ring.py --quick``) the fundamental of ``outp`` is 80.5 mV and
the third harmonic 6.0 mV, centred 0.164 V below vdd. Because the band legs set both R and the
frequency, the ratio holds in every band, and the swing moves only by the 0.17 to 0.19 V seen
across the grid at tt.

The swing is not changed. The wake run judges the restart against the ring's own running swing,
so it does not need 0.35 V. Note that the divider-chain bench drives ``cml_div2`` with a 0.35 V
peak-to-peak stand-in for the ring, twice the running swing.
