Divider latency run
===================

The first latency run released the dividers behind the running ring at N = 24 and waited for two
fb edges. It took 81 CPU s at tt, half the characterisation's budget. The latency also had no
clear origin: the first fb edge came 23 ps before the 24th ring edge after the release and 316 ps
after the 23rd, so the ring edge it belongs to was a matter of convention.

The run now drives the first cml_div2 at 3.0 GHz through 300 ohm, as the divider bench does, and
releases the chain at N = 16. The latency is summed stage by stage from the first fb edge back,
each stage's edge matched to the latest crossing of its input, and the clk4 edge must be the
fourth after the release. The fb input is loaded by the PFD's kit flip-flop and tspc_div2. At tt
the chain took 488 ps (TSPC 197 ps, cml_to_cmos 223 ps, the second and first cml_div2 42 and
26 ps) in 12 CPU s when the run was built, and 484 ps in the recorded model bench run
(``doc/results/model_tt.txt``), with 770 ps at ss_hot and 318 ps at ff_cold.

At ss_hot, fb did not rise within a run of fixed length. cml_to_cmos passed no clock edge until
3.2 ns after the release, because its coupling capacitors and self-biased input settle from the
point that the reset left them at. The run now stops on the first rise of fb2 and is otherwise
bounded at 8 ns beyond the count. The same start-up lengthens the first fb edge after a wake at
ss_hot, which the wake run, not this one, must show.
