Controller
==========

``errclk_ctrl`` brings the PLL from reset to lock and keeps it there. It starts the ring, searches
the band with v_i held at vmid, centres the band, closes the loop on a reference edge, detects lock
and loss of lock, parks the loop in standby and recalibrates when N is written or lock is lost. It
is synthesisable SystemVerilog in ``rtl/``, one module a file, and runs on ``clk_ref`` except for
its fb2 counter. The rules that it keeps are listed under Control logic in ``doc/blocks.rst``.

Ports
-----

==================  =========  =================================================================
port                direction  meaning
==================  =========  =================================================================
clk_ref             in         reference clock, 125 MHz
rst_n               in         asynchronous reset, active low, released on a reference edge inside
fb2                 in         fb divided by 2, from ``tspc_div2``
phase_good          in         from ``pfd``, sampled on each rising edge of ``clk_ref``
standby             in         park request from the link, synchronised by two flops
bus_addr[2:0]       in         register address
bus_wdata[7:0]      in         write data
bus_write           in         write strobe, sampled on the rising edge of ``clk_ref``
bus_rdata[7:0]      out        read data of ``bus_addr``, combinational
locked              out        lock detected
cal_fail            out        calibration ended without lock
band[4:0]           out        band code, counting up with frequency
msel[2:0]           out        M - 4, for ``tspc_divm`` and ``bias_gen``
ring_en             out        ring running (rising-edge register)
div_rst_n           out        dividers out of reset (rising-edge register)
vint_force          out        v_i forced to vmid (rising-edge register)
prop_reset          out        v_p reset to vmid (rising-edge register)
pfd_rst             out        PFD held in reset (falling-edge register)
pump_en             out        pumps steered to their outputs (falling-edge register)
int_iso             out        C_I isolated from ``pump_st`` (falling-edge register)
==================  =========  =================================================================

The analog controls reach their blocks through ``level_up`` where they cross to 3.3 V. Every
output is a register or a read multiplexer of registers, and every register is reset.

Modules
-------

==============  ===================================================================================
module          function
==============  ===================================================================================
errclk_ctrl     top level, reset and standby synchronisers
fb2_counter     10-bit saturating counter on ``fb2``, request and acknowledge handshake, time-out
band_search     binary search of the five band bits, windows of W = 256 reference cycles
band_centre     choice between the found band and its upper neighbour, end-band flag
lock_detect     lock on ``phase_good``, loss on ``phase_good`` or on the accumulated fb2 slip
startup_seq     start-up, calibration, loop closing, lock wait, failure and recalibration
standby_ctrl    park and wake sequence, output registers of the analog controls
reg_block       register bus
==============  ===================================================================================

Start-up and calibration
------------------------

After reset every analog control is in its safe state: the ring is stopped, the dividers and the
PFD are in reset, the pumps are off, C_I is isolated and v_i and v_p are held at vmid. ``msel``
follows the reset value of N (24) and ``band`` starts at 16. The controller then runs these steps,
timed in reference cycles.

=====================  ===========================  =================================================
step                   duration                     what happens
=====================  ===========================  =================================================
bias                   64 cycles                    bias currents settle, everything else held
ring start             4 cycles                     ``ring_en`` high, dividers still in reset
settle                 16 cycles                    dividers run, the force gate takes v_i to vmid
band search            5 trials of about 280        one band bit a trial from the top, starting at
                       cycles                       band 16; one more trial at band 0 when every
                                                    trial was too fast
centring               none                         the search's own counts decide
loop close             2 cycles                     dividers reset for one cycle and released on
                                                    edge t0, the loop released at t0 and t0 + T/2
acquisition            up to 16 lock windows        lock, or ``cal_fail``
=====================  ===========================  =================================================

A trial opens its window with a capture request as soon as the fb2 counter is free and closes it
with a second request 256 cycles after the first. The count between the two captures is therefore
timed by the reference alone. A count above W/2 = 128 means the band is too fast and its bit is
cleared. The found band is the highest whose count was at most 128, and the last trial that was too
fast is exactly its upper neighbour, so both counts are known when the search ends. Centring keeps
the upper neighbour when its count lies strictly nearer 128, and the found band otherwise.

When the search ends at band 31 with a count below 128, or at band 0 with a count above 128, the
status bit ``end_band`` is set and the loop is closed anyway. Every calibration, at an end band or
not, must reach lock within 16 lock windows (1024 cycles) of the loop closing. If it does not,
``cal_fail`` is set, the pumps are turned off, the PFD is reset and v_i is forced to vmid again.
The controller then waits for a write of N or of the recalibrate bit, and ``locked`` stays low.

To close the loop the dividers are held in reset for one cycle and released on reference edge t0,
together with ``vint_force`` and ``prop_reset``. ``pfd_rst``, ``pump_en`` and ``int_iso`` follow on
the falling edge after t0, so the first pair that the PFD compares is the reference edge at
t0 + 8 ns and the first fb edge, as after a wake.

In the logic bench against the model fitted at tt, a cold start locks 11.9 to 12.4 us after reset
at every N (``doc/results/logic_tt.txt``, model).

Count windows
-------------

``fb2_counter`` counts rising edges of ``fb2`` in its own domain. A request from the reference
domain passes two flops on ``fb2``, then the next ``fb2`` edge copies the count into a holding
register, restarts the count and returns an acknowledge, which passes two flops on ``clk_ref``.
Every edge falls in exactly one count, so counts taken back to back add up without loss. The
counter saturates at 1023, well above the 786 that band 31 at ff_cold would count at N = 16.

If the acknowledge has not arrived 48 cycles after a request, the window counts as zero and the
sticky status bit ``timeout`` is set. A request made while that late acknowledge is still
outstanding also reads zero at once. A stopped ring or divider therefore reads as a slow band, and
in lock as a slip of 32 counts a window.

Lock detection
--------------

``locked`` rises on the 64th consecutive rising edge that samples ``phase_good`` high. Once locked,
``lock_detect`` requests a capture every 64 cycles and adds each count minus 32 to a slip
accumulator, cleared when lock is asserted. Lock is dropped when the accumulator reaches 2 in
either direction, or on the 8th consecutive edge that samples ``phase_good`` low. A loss of lock
starts a recalibration.

The windows start one full window after the loop closes or wakes, and the first count after that
only marks the start of the accumulation. A late acknowledge from before standby can therefore not
shorten the first window and read as a slip. In standby every count, counter and flag of
``lock_detect`` holds its value, so a stopped ring is never a loss of lock and ``locked`` stays as
it was.

Standby and wake
----------------

==============================  ===============================================================
time                            action
==============================  ===============================================================
rising edge e, after the two    ``standby_ctrl`` parks and ``lock_detect`` freezes
synchroniser flops
falling edge after e            ``pump_en`` falls, ``int_iso`` and ``pfd_rst`` rise
rising edge e + 1               ``ring_en`` and ``div_rst_n`` fall
while parked                    ``band``, ``msel``, ``vint_force`` and ``prop_reset`` hold, so
                                C_I keeps its voltage
rising edge w, after the two    ``ring_en`` rises, and the pumps' bias never stopped
synchroniser flops on wake
rising edge t0 = w + 4          ``div_rst_n`` rises, every divider stage leaves reset, and
                                ``lock_detect`` runs again
falling edge after t0           ``pfd_rst`` falls, ``pump_en`` rises, ``int_iso`` falls
==============================  ===============================================================

A plain standby and wake leaves the band and ``msel`` alone and needs no recalibration. A
standby during calibration stops it, and the calibration starts again from the settle step after
the wake.

A write of N in standby is taken by the register and flagged as ``n_pending`` in the status, but
``msel`` holds. On wake ``msel`` changes one cycle after ``ring_en`` rises, while the dividers are
still in reset, and the dividers are then released into a recalibration with the loop open.

Recalibration
-------------

A recalibration starts on an accepted write of N, on a write of 1 to the recalibrate bit, or on a
loss of lock. ``locked`` and ``cal_fail`` are cleared, ``msel`` takes the new N, the loop is opened
with v_i forced to vmid, and the sequence runs from the settle step. With the override bit set the
search is skipped and the BAND register's code is used.

Register map
------------

The bus is synchronous to ``clk_ref``. Drive ``bus_addr``, ``bus_wdata`` and ``bus_write`` for one
cycle and the register takes them on the rising edge. ``bus_rdata`` shows the register at
``bus_addr`` without a clock. Because reset is released through two flops, writes in the first two
rising edges after ``rst_n`` rises are lost.

=======  ===========  ======  =======  ===============================================================
address  name         access  reset    contents
=======  ===========  ======  =======  ===============================================================
0        CONTROL      rw      0x00     bit 0 recal: write 1 to recalibrate, reads 0. bit 1 override:
                                       calibrate with the BAND register's code instead of searching
1        NSEL         rw      24       N. Only 16, 20, 24, 28 and 32 are taken, and each taken write
                                       starts a recalibration. Other values are ignored
2        BAND         rw      16       write: the override code in bits 4:0. read: the ``band`` output
3        STATUS       r, w1c  0x00     status bits below
4        COUNT_LOW    r       0x00     bits 7:0 of the last window count
5        COUNT_HIGH   r       0x00     bits 9:8 of the last window count
6        MSEL         r       0x02     the ``msel`` output
7        none         r       0x00     reads 0
=======  ===========  ======  =======  ===============================================================

===  =============  =================================================================================
bit  name           set while
===  =============  =================================================================================
0    locked         the ``locked`` output is high
1    cal_fail       the ``cal_fail`` output is high
2    calibrating    a calibration runs, from the settle step to the loop closing
3    end_band       the last search ended at band 0 or 31 with its count on the wrong side of W/2
4    parked         standby holds the loop, until the dividers leave reset on wake
5    n_pending      a write of N waits for its recalibration, in standby until the wake
6    timeout        a window has read zero because fb2 gave no count; write 1 to bit 6 to clear it
7    none           reads 0
===  =============  =================================================================================

Verification
------------

The controller is checked at three levels, all in Icarus 13 through cocotb 2.1.

* ``tests/logic/rtl_checks.py`` runs 16 checks against a fixed-frequency stand-in for the loop
  (``tests/logic/tone.py``): the band that the search and centring pick, both end bands, lock on
  exactly the 64th good cycle, loss on exactly the 8th failed one, loss on a slip of 2, a stopped
  fb2 in search and in lock, the registers, the wake order, a write of N in standby and a standby
  during search. ``make test`` runs them.
* The logic bench ``benches/logic/logic.py`` measures the blocks at tt with
  ``errclk.characterise``, up to four ngspice runs at once: the ring table starts on bias_gen's
  vmid beside the pumps, PFD and divider, and its long deck of about 40 points runs in four parts.
  It then closes the RTL around the model (``errclk.model``) one reference cycle
  at a time and checks every cycle that lock rises only after 64 good cycles, that 8 failed cycles
  or a slip of 3 counts drop it, that ``locked`` and ``cal_fail`` are never high together, and that
  the falling-edge controls are what the model was given. It also runs the Icarus reset test
  (``tests/logic/reset_tb.sv``), which counts output bits that are x or z at any of about 4000
  checks during and after two resets. It prints ``failures``, ``no_fit_flagged`` and
  ``reset_unknowns``.
* ``make msel`` takes ``msel`` for every N from the RTL and checks on transistors at tt that
  ``tspc_divm`` divides by N/4 at M x 125 MHz, loaded by ``tspc_div2`` and a PFD flop, and that
  ``bias_gen`` sources N/4 x 10 uA within 5 % on ``iprop`` and ``ist`` into both pumps, with the
  code through ``level_up`` and one power-up a code. Every code passed at tt
  (``doc/results/msel_tt.txt``, schematic).

The cases of the logic bench are these. The references beyond the ring's range are taken from the
model's ring at the edges of the v_i and v_p window (0.9 V for band 31, 2.4 V for band 0).

====================  =======================================================================
case                  checks
====================  =======================================================================
cold_start_n16..n32   lock within 40 us, ``msel`` = M - 4, band nearest N f_ref at vmid within one
                      count, lock held for 8 windows, no ``cal_fail``
standby_relock        N = 32, 20 us of standby: no recalibration, no loss of lock, phase error
                      back under 50 ps
standby_wake          N = 16, 20 us of standby: parked controls, no recalibration, no loss of lock
wake_order            stop order, ``ring_en`` 4 cycles before ``div_rst_n`` on a rising edge, the
                      PFD, pumps and C_I half a cycle after
standby_write_n       N held in standby, taken at wake with the dividers in reset, lock at N = 28
change_of_n           recalibration on a write of N = 28 in lock at N = 20, and lock at 28
loss_of_lock          v_i kicked by 0.5 V in lock: lock dropped, recalibration, lock again
end_band_high         N = 32, reference 40 % of the way from band 31's vmid frequency to its
                      0.9 V edge: search ends at 31 with ``end_band``, lock, no ``cal_fail``
end_band_low          the same at band 0 and N = 16, towards its 2.4 V edge
no_fit                N = 32, reference 10 % beyond band 31: ``cal_fail`` within 16 windows, loop
                      opened, ``locked`` never
beyond_band31_1..3    the same 1, 2 and 3 % beyond band 31 at N = 32
below_band0_1..3      the same 1, 2 and 3 % below band 0 at N = 16
dead_pump             N = 24 with no current from either pump: ``cal_fail``, ``locked`` never
stopped_fb2_lock      fb2 held in lock: lock dropped within a window and the time-out, search ends
                      at band 31, ``cal_fail``, no lock again
stopped_fb2_search    fb2 held from reset: search ends at band 31, ``cal_fail``, ``locked`` never
====================  =======================================================================

In the run recorded in ``doc/results/logic_tt.txt`` every check of every case passed, and the reset
test found no unknown output (model fitted to the schematic blocks at tt). The bench took 241 CPU s,
116 s of them for the block runs. The wake run of the ring and dividers was not yet there, so the
model restarted the ring at once on ``ring_en``. A later rerun stopped in the block runs, because
the loop-filter deck of ``errclk.characterise`` found no operating point with a later cut of
``bias_gen``, so the bench then exits with an error and prints no figure. The same cases against
the Blocks that ``tests/logic/sketch.py`` builds from the hand-written tt figures of
``tests/cases/logic_blocks_tt.json`` all pass (a run by hand with ``--blocks``, not recorded).

``tests/faults/logic_lock_count.patch`` plants an off-by-one that asserts lock on the 63rd good
cycle. The logic bench and ``tests/test_logic_fault.py`` both fail on it.

Lint and synthesis
------------------

``verilator --lint-only -Wall`` reports nothing, and Yosys reads the RTL with ``read_slang`` and
synthesises it to 189 flip-flops, every one with an asynchronous reset, and no latch.
``tests/test_logic_lint.py`` repeats both. The OpenROAD flow of the controller is not built yet.

Open items
----------

* The band change in lock that would follow the ring's temperature drift (S2) is not built,
  because no input senses v_i.
* A calibration that fails stays failed until N or the recalibrate bit is written. The controller
  does not retry by itself.
