Control logic
=============

``rtl/girdclk_ctrl.sv`` holds the start-up sequencer, the band and tracking
searches, lock and loss-of-lock detection, tracking, standby and the register
port. The sequencer runs on the 78.125 MHz loop clock (ref/16), and the
register port runs on the host's ``reg_clk``. Register writes cross into the
loop clock as whole words with a synchronised toggle and acknowledge, and
STATUS is read from a snapshot passed back the same way. ``rst_n`` is
asynchronous and is released synchronously in each clock domain.

Pins
----

=============================  =========  =====================================================
Pin                            Direction  Function
=============================  =========  =====================================================
ref16                          in         loop clock
rst_n                          in         asynchronous reset
standby                        in         asynchronous, synchronised before use
reg_clk, reg_en, reg_we        in         register port clock and strobes
reg_addr[2:0], reg_wdata[7:0]  in         register address and write data
reg_rdata[7:0]                 out        read data, registered on ``reg_clk``
below, above                   in         ``vctrl_window`` outputs, synchronised
ref_present                    in         ``ref_detect`` output, clockless
flag_up, flag_dn               in         the helper's sticky flags
flag_clear                     out        clears the flags for the first half of every loop-clock cycle
lock                           out        lock, forced low at once by a lost reference
band[4:0], track[6:0]          out        band and tracking codes to the bank and ``tune_dac``
preset_on, preset_sel          out        preset switch, and the search level (high) or mid-range (low)
osc_on, clock_on, driver_on    out        oscillator, clock path and output driver
run                            out        counter run, released by ``restart_sync`` on ref/4
freeze, ac_zero                out        sampler hold and the ac paths' re-zeroing
loop_on, helper_on             out        pump and C1's switch, and the helper pump
=============================  =========  =====================================================

Registers
---------

=======  ========  ======  ==========================================================
Address  Register  Access  Contents
=======  ========  ======  ==========================================================
0        CTRL      rw      bit 0 calibrate, bit 1 force band, bit 2 helper pump off
                           after lock, bit 3 tracking enable (reset 1), bit 4 clear
                           sticky status
1        BAND_SET  rw      forced band code, bits 4 to 0 (reset 16)
2        STATUS    r       see below
3        BAND      r       band code in use
4        LOCK_CFG  rw      bits 3 to 0: lock after 2^N clear cycles (reset 8, 256
                           cycles); bits 7 to 4: loss of lock after 2^N flagged cycles
                           (reset 4, 16 cycles)
5        TRACK     r       tracking code in use
=======  ========  ======  ==========================================================

Calibrate and clear sticky status are commands, which read back as 0. A
write made while the previous word is still crossing is held and sent with
the next word, so no write is lost and the loop clock never sees part of a
word.

===  ==================  ================================================================
Bit  STATUS              Meaning
===  ==================  ================================================================
0    lock                the helper's flags stayed clear for the lock count
1    calibration done    the last calibration closed the loop
2    calibration failed  the band search ended at code 0 or 31 with its sign still
                         pointing outwards, or a band window saw no helper edge
3    loss of lock        sticky, cleared by CTRL bit 4
4    reference lost      ``ref_present`` is low, synchronised straight into ``reg_clk``
5    tracking at its end vctrl is outside its window with the tracking code at 0 or 127
6    standby             the sequencer is entering, in or waking from standby
7    busy                the sequencer is not in its closed state
===  ==================  ================================================================

Bits 0 to 3 and 5 to 7 come from the snapshot. A lost reference stops the loop
clock and with it the snapshot, so bit 4 bypasses it and forces bit 0 low.

Calibration
-----------

After reset, once the reference is present, the sequencer turns on the
oscillator, clock path and driver, holds ``ac_zero`` and presets vctrl half a
band step below mid-range. After ``PRESET_CYCLES`` it runs a binary search of
the band, from bit 4 down. Each bit takes a window that starts with a restart
(``run`` low for one cycle, then high) and counts for ``WINDOW_CYCLES`` the
loop-clock cycles in which each flag was set, ignoring the first
``SETTLE_CYCLES``. The flags are read and cleared in every cycle, and the trial
bit is kept when at least as many cycles flagged up as flagged down. If the
search ends at code 0 or 31, one more window at that code checks the sign.

The tracking code is then searched the same way with vctrl preset at
mid-range, starting at code 64. vtrack reaches the tracking varactor through
a 16 us low-pass, and while ``preset_on`` is high ``tune_dac`` drives it from
the DAC's level through a buffer instead. After each tracking decision the
sequencer holds ``run`` low with the preset on for ``TRACK_SETTLE_CYCLES``,
so that the next window, and the loop once closed, read vtrack settled on the
new code. Without that wait each window read the previous code's vtrack. The
band search needs no such wait, and the preset before the first tracking
window, like the band search's own, also gives the buffer time to take vtrack
from 0 V to code 64 at power-up. Finally the sequencer restarts the counter
with the preset held, turns the pump and the helper pump on at that restart,
and releases the preset ``CLOSE_CYCLES`` later. ``ac_zero`` is released
``AC_ZERO_CYCLES`` after the loop closes.

With force band set, the band search is skipped and the band follows
BAND_SET. A force band that arrives during a band search ends it and starts
the tracking search on BAND_SET.

Lock and tracking
-----------------

Lock is set after the lock count of consecutive loop-clock cycles without a
flag. Once locked, the loss-of-lock count of consecutive flagged cycles clears
lock, sets the sticky loss-of-lock bit and restarts the counter: the pumps
turn off, ``run`` goes low for one cycle and the pumps turn on again as it
rises. The helper's PFD and flags keep running when CTRL bit 2 turns the
helper pump off after lock, so lock and loss of lock are still detected.

The pivot's zeros repeat every reference period (800 ps) and the helper's
every 3.2 ns. A loop that closes with a frequency error can slip past the
pivot's turnover and settle on the next zero, where the main detector cancels
the helper pump's average current at a small phase offset. The helper then
flags in every cycle and lock never comes, so the sequencer also counts the
loop-clock cycles in which a flag was set while the loop is closed and not
locked. The count starts at zero after the close, after every restart and
wake, and whenever lock is set, and flagged cycles need not be consecutive.
When it reaches ``RELOCK_FLAGS``, the sequencer restarts the counter and
osc/32 the same way as after a loss of lock, with C1 kept, and counts again.
It also raises ``ac_zero`` at that restart and releases it after
``WAKE_ZERO_CYCLES`` clear cycles, as after a long standby, because the ac
paths would otherwise hold the old phase through the restart. This restart
does not set the sticky loss-of-lock bit. ``RELOCK_FLAGS`` must be longer
than the slowest pull-in that ends in lock. The longest seen is a wake after a
long standby at the fast corner, where the pivot and the helper alone pulled
phase 0 in from a restart 371 ps late and the flags stopped about 3.2 us after
the wake (model, the model bench's fit at fast). A count of 128 cycles cut that
pull-in short with a restart that landed at the same error again, so the count
is 512 cycles.

While locked and with tracking enabled, the tracking code steps by one toward
the centre of the window at most once every ``TRACK_INTERVAL`` cycles: up when
vctrl is above the window and down when it is below. Both codes count up in
frequency.

Standby and wake
----------------

Standby is taken only in the closed state and is entered one step a
loop-clock cycle: ``freeze`` high, then ``loop_on`` and ``helper_on`` low,
then ``run`` low, then ``osc_on``, ``clock_on`` and ``driver_on`` low. Band
and tracking codes are kept. The standby is timed on the loop clock, and it
counts as long when it lasts ``LONG_STANDBY_CYCLES`` or the reference was lost
during it.

On wake the oscillator, clock path and driver turn on, and ``run`` follows
``STARTUP_CYCLES`` later. ``loop_on`` and ``helper_on`` follow one cycle after
``run``, and ``freeze`` is released one cycle after that. C1 is never preset
on wake.

After a long standby ``ac_zero`` is held from the start of the wake, so the
pivot and the helper pull the loop in alone. Whatever phase error is left
when ``ac_zero`` falls is held by the ac paths for microseconds, so the
release waits for the pull-in. ``ac_zero`` is released once the helper's
flags have stayed clear for ``WAKE_ZERO_CYCLES`` consecutive loop-clock
cycles in the closed state, and a flagged cycle starts the count again. The
release after a calibration still comes ``AC_ZERO_CYCLES`` after the loop
closes.

Lost reference
--------------

``ref_present`` clears the loop clock's synchroniser and the register clock's
synchroniser asynchronously, and its return is synchronised like a reset
release. The ``lock`` pin falls at once. A lost reference during calibration
restarts the calibration when the reference returns. In the closed state it
clears lock, sets loss of lock if lock was set, and restarts the counter once
the reference is back.

Parameters
----------

=====================  =======  =====================================================
Parameter              Default  Loop-clock cycles of
=====================  =======  =====================================================
WINDOW_CYCLES          78       a search window, about 1 us
SETTLE_CYCLES          4        a window's start left out of the count
PRESET_CYCLES          78       vctrl settling on a new preset level
TRACK_SETTLE_CYCLES    48       vtrack settling after each tracking decision, about 0.6 us
CLOSE_CYCLES           4        pump on with the preset still held
STARTUP_CYCLES         2        oscillator start-up on wake, at least 20 ns
LONG_STANDBY_CYCLES    156      the shortest long standby, about 2 us
AC_ZERO_CYCLES         12       ``ac_zero`` held after a calibration closes the loop
WAKE_ZERO_CYCLES       40       clear flags before ``ac_zero`` falls after a long wake
                                or a restart without lock
RELOCK_FLAGS           512      flagged cycles without lock before a restart, about 6.6 us
TRACK_INTERVAL         1024     the shortest time between tracking steps
LOCK_COUNT_LOG2        8        LOCK_CFG's reset value, bits 3 to 0
LOSS_COUNT_LOG2        4        LOCK_CFG's reset value, bits 7 to 4
=====================  =======  =====================================================

Every control output is registered, so outputs change only on a loop-clock
edge and never glitch. ``flag_clear`` is the exception: it is the exclusive OR
of a rising-edge toggle and its falling-edge copy.

Verification
------------

``benches/reset.py`` synthesises the RTL with yosys ``read_slang`` and runs
``tests/cases/girdclk_ctrl_reset_tb.sv`` in Icarus. It prints
``unknown_outputs``, the number of output bits that are x or z in reset, after
release or after a STATUS read.

``tests/test_sequencer.py`` runs ``tests/cases/girdclk_ctrl_sequence_tb.sv``
in Icarus around a phase and frequency sketch of the loop: a band table with a
52 MHz step, a Kvco of 280 MHz/V, a 50 ps dead zone and a vctrl that follows
the loop with a 200 ns time constant. vtrack starts at 0 V and follows the
tracking code with a 100 ns time constant while ``preset_on`` is high and
16 us otherwise. Its cases are cold
start, a recalibration from lock (CTRL 0x09) whose tracking code must lie
within one code of the code that puts the target at mid-range, targets across
a whole band step with restarts from -300 and +300 ps, calibration above code
31 and with no helper edges, the reference stopped while locked, in standby
and at power-up (read through the register port), short and long standbys,
the helper pump off and a 40 MHz step, BAND_SET written between 15 and 16, a
100 C temperature ramp over 1 ms carried by tracking, and a close on a zero
one reference period from the helper's. The long
standby checks that ``ac_zero`` falls no sooner than 40 loop-clock cycles
after the pumps return. The false zero must see no lock and no restart for
6 us, then exactly one restart 512 to 520 loop-clock cycles after the close,
``ac_zero`` held for 40 clear cycles from it, lock, and no loss of lock in
STATUS. Cold start and both standbys must see no restart after the close.
Every case checks that ``run`` rises no sooner than ``TRACK_SETTLE_CYCLES``
after a tracking code changes during a calibration.

Logic bench
-----------

``benches/logic.py`` closes the loop of the behavioural model
(``girdclk/model.py``) through the logic in d_cosim and prints ``failures``,
the number of failed checks, and ``cal_fail_flagged``, which is 1 when both
calibrations that cannot succeed set the STATUS failure bit. It takes the
model's parameters from ``tests/cases/model_typical.json``, because its checks
judge the logic's decisions, not the analog figures, and it runs one corner.

The bench builds the logic twice. The restarts from -300 and +300 ps run the
default build, because the 1 us window is what lets the majority of the
flagged cycles outvote a restart on the wrong side. Every other case runs a
build with 16-cycle windows and presets, 10-cycle settle waits, a 40-cycle
long standby, a 32-cycle tracking interval and lock and loss-of-lock counts of
64 and 4 cycles, so that a calibration takes about 5 us of the model.

=================  ==============================================================
Case               Checks
=================  ==============================================================
cold               calibration from vctrl and C1 at 0 V, lock, vctrl inside the
                   window, a short and a long standby (order, start-up, ac_zero,
                   no preset of C1, lock again), then the reference stopped in
                   standby, read through the port
restart            the band search from restarts 300 ps late and early, on
                   targets 0.35 band steps above and below a band's centre
edge               a target half a band step off a band's centre, to lock
no_reference       no reference at power-up, read through the port
pump_off           the helper pump off after lock, a 30 C ramp carried by
                   tracking (the code must move by 0.8 to 1 times the drift's
                   codes, plus up to three, because the tracking filter's 16 us
                   lags the short build's steps), then a 150 MHz step that vctrl
                   cannot follow, which must set loss of lock and turn the
                   helper pump on again
band_set           BAND_SET written from 15 to 16 with force band, then the
                   reference stopped while locked
above_band         a target above code 31's reach, which must be flagged
no_edges           the helper's flags tied low, which must be flagged
=================  ==============================================================

Results
-------

The figures below come from ``signoff sim signoff/girdclk.toml reset`` and
``signoff sim signoff/girdclk.toml logic`` at typ on the commit that adds
``RELOCK_FLAGS`` and ``TRACK_SETTLE_CYCLES`` (RTL, and the model with the
typical parameter file). The logic bench took 7.6 CPU minutes on a machine
shared with other runs.

======================  ==========  ======  ==============================================
Figure                  Limit       Value   Notes
======================  ==========  ======  ==============================================
reset.unknown_outputs   at most 0   0       yosys ``read_slang`` and ``synth`` pass
logic.failures          at most 0   0       45 checks
logic.cal_fail_flagged  at least 1  1       band 31 flagged, and no helper edges flagged
======================  ==========  ======  ==============================================

With ``tests/faults/search_reads_flag_up_only.patch`` applied to a copy of
commit 2e0a320, a hand run of the logic bench gave ``failures = 2``: both band
searches from a restart 300 ps late ended four to five bands high, and the
restarts 300 ps early still passed.

Run either bench on its own with ``make reset`` or ``make logic``.

d_cosim
-------

``model/girdclk_ctrl_cosim.sv`` wraps the logic for d_cosim with one 25-bit
input vector and one 32-bit output vector, because vlnggen orders a top
module's ports its own way. ``girdclk/ctrl_vectors.py`` holds the bit map.
Build the library with::

    make cosim

which leaves ``build/model/girdclk_ctrl_cosim.so``. A d_cosim instance lists
each vector from its top bit down, as ``ctrl_vectors.pins()`` returns it. A
non-zero host case (``host_case`` bits) hands the register port to a small
host on ``reg_clk``, which writes its case's registers and reads STATUS every
16 cycles:

====  ===========  ==============================================================
Case  Name         Writes
====  ===========  ==============================================================
0     pins         none, the port follows the input vector
1     status       none
2     pump_off     CTRL with the helper pump off after lock and tracking enabled
3     band_set     BAND_SET 15 and CTRL with force band, then BAND_SET 16 once
                   STATUS shows calibration done and not busy
4     recalibrate  CTRL 0x09 (calibrate, tracking enabled) once STATUS shows lock
                   and not busy
====  ===========  ==============================================================

The host writes every fourth cycle, starting four cycles after ``rst_n``
rises, because the logic's own reset synchroniser ignores the port for its
first two cycles.
