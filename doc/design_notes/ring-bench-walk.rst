Ring bench walk
===============

What was seen
-------------

The ring bench ran each band at each level of v_i as a ring of its own, four to a deck, and took
1502 CPU s at tt, 1732 s at ss_hot and 2050 s at ff_cold. At tt a deck of one ring in band 16
took 12.3 CPU s, of which 6.6 s went to the 3.5 us power-up before the ring was enabled.

Cause
-----

Every ring in a deck is simulated through the whole power-up, so a deck of four rings pays four
power-ups. A ring's band and controls could not simply change inside a run, because the replica
in ring_bias settles with a time constant of about 7 ns after a step of v_i (to 0.1 mV about
40 ns after a step from 0.9 to 2.4 V), and a ring kept running through that settling costs
thousands of steps.

Fix
---

``benches/ring/walk.py`` powers up one ring and then walks it through a list of windows. In each
window the ring runs at one band, v_i and v_p from bench sources, and its frequency, swing and
controls are measured over its last four periods. Between windows the ring is disabled and
cml_div2 is held in reset, as the controller holds them, while the band bits and the controls
move, and the replica settles for 45 ns in steps of up to 2 ns. Each window has its own step cap,
a fiftieth of its ring's period and at most 5 ps, from a step_limit device that acts only inside
that window.

The bench makes four walks at most: band 31 at v_i = 0.9 V bracketed over every corner, then the
other ends of bands 0 and 31, then every other band at both ends with vmid in bands 0 and 31 and
near 3.0 GHz and the gains of the band estimated nearest 3.0 GHz, and a last walk only when the
bands measured at vmid choose another band.

v_i at vmid is now a bench source at vdd/2, the DC level of bias_gen's vmid divider, instead of
bias_gen's vmid through the loop filter's force gate, so the bench no longer simulates bias_gen,
the pumps and the loop filter. Note that bias_gen's vmid sat 18.8 mV above vdd/2 at ss_hot in the
spur bench's lock run, shortly after the power-up.

At tt the walk gives the figures of the earlier decks within 0.5 % (band 0 at vmid 1.017 against
1.012 GHz, band 31 at 0.9 V 9.012 against 9.011 GHz, overlap 70.3 against 69.6 %). That run took
608.5 CPU s, with windows that settled for 0.5 ns and three periods and those below 2 GHz for
10 ns. The last two hazards below then lengthened the windows.

At ss_hot the bench as it stands took 814.2 CPU s in four walks of 79 windows, against 1732 s for
the earlier decks, with band 0 at 2.4 V at 0.3074 GHz and band 31 at 0.9 V at 5.419 GHz in both.
Band 0 at vmid reads 0.6142 against 0.6035 GHz, because the earlier decks took vmid from bias_gen
18.8 mV above vdd/2.

Hazards met
-----------

* Out of reset with its input at rest, cml_div2 runs free, and the solver stalled on a NaN in
  cml_outbuf's tail as soon as the step grew past 50 ps. Holding the divider in reset between
  windows cured it.
* At ff_cold the solver stalled the same way 70 ps after band 31's window ended, with 20 ps steps.
  Each window's own step is now held for 0.25 ns after the disable, while the ring dies down, and
  20 ps for 0.75 ns more.
* Band 0 at v_i = 2.4 V at ff_cold stopped 4 ns into its window at a 17 ps step, with or without
  KLU and with trap damped by xmu=0.4. Windows therefore keep the 5 ps cap of the earlier decks.
* Every band between 2.2 and 4.2 GHz at ss_hot ran 0.3 to 0.9 % slow about 1.5 ns after the
  enable and came within 0.05 % of its frequency by about 2.8 ns, so an ss_hot run failed its
  drift check in band 11 at v_i = 0.9 V. Every window now settles for at least 2.5 ns, as the
  earlier decks did.
* After each enable the frequency of a slow band rises by up to 0.44 % over a few nanoseconds and
  falls back within about 10 ns (band 0 at v_i = 0.9 V at ss_hot), and the slowest bands at
  ss_hot swing about their frequency for six periods or more (band 1 at v_i = 2.4 V from +0.42 % at
  9 ns to -0.09 % at 19 ns). A window whose ring runs below 2 GHz therefore settles for at least
  10 ns and seven periods. An ss_hot run without the seven periods failed its drift check in band 1
  at v_i = 2.4 V. Windows below 2 GHz take over a third of the bench's time points at tt.
