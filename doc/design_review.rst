akitap — cases from the second review of the plan
=================================================

The second review of the plan was made by reading; nothing was simulated for it. Each case that held
for the plan is entered here in short, with what the project did about it. Where the part is not built
yet, the rule it must follow is written here and in its row of ``signoff/pending``.

1. Adaptation gated on checker lock can deadlock
------------------------------------------------
From reset codes (h1 = h2 = 0) the residual ISI can close the eye on some PRBS7 patterns. Each such
error recurs every 127 bits, so a checker that needs 127 matching bits never locks; an ``adapt`` that
runs only while locked never moves, and the sequencer retries from the same codes until it gives up.
The model, which adapts on its own decisions without the gate, would still pass its row.

Built: adaptation is gated on signal presence (no loss of signal) only, in both adapt steps; checker lock
is required after adaptation, in the check step before ``ready`` (``rtl/seq.sv``, ``rtl/adapt.sv``). The
model's adaptation core (``model/adapt.py``) has the same gates (run and loss of signal). Shown by the logic
bench's case ``closed_eye`` (a lane whose h1 cursor closes the eye at the reset codes reaches ``ready``) and
``los_freeze`` (codes frozen while the far end is idle); ``signoff sim signoff/akitap.toml logic --corner
tt``, 2026-12-20.

Met on the way: loss of signal cannot count transitions between neighbouring bits. With the far end idle and
h1 not 0, the +h1 slicer decides 0 and the −h1 slicer 1, so the look-ahead muxes make 1010… of an idle lane.
It counts transitions within a phase (bit i against bit i − 2).

Later (the design review, DR25): transitions within a phase hold an idle line only through the DFE's feedback.
At the reset codes each data slicer sits within a code of the idle level and noise makes the decisions random,
so a dead line read as live and adapted; and a live line whose closed eye stops the decisions read as dead, which
froze adaptation from the reset codes, the deadlock this case forbids by another road. Loss of signal is now by
amplitude: the error slicer at two fixed levels in detector blocks of the adaptation's schedule, the transitions
only a probe that calls for such a look (doc/logic.md, "Loss of signal"). Shown by the logic bench's cases
``los_dead_line`` and ``los_small_cursor`` and ``model/train.py``'s tests on the small-cursor lanes
(``tb/run_logic.py``, ``unittest tests.test_train``, 2026-12-22).

2. First CTLE stage tail headroom at the signal's peak
------------------------------------------------------
By reading: at ss, vcm 0.55 V − 0.18 V peak − Vgs 0.37 V leaves about 0 mV for the first stage's tail
against the plan's 80 mV rule, and an ac bench cannot show it.

Run: the ``ctle`` bench has a full-swing transient after its ac analysis: rx_term driven from 50 Ω a leg
with long runs (up to ±243 mV a side on the pads at ss), printing ``tail_vds_min_mv``, the least tail Vds of
every CML stage (``signoff sim signoff/akitap.toml ctle --corner C``, 2026-12-19): 206 mV at tt, 198 at ss,
162 at ss_rlow, 220 at ff. The case does not hold for the stages as built: their input pairs run at about
2 µA a fin, so Vgs is about 0.22 V, not 0.37 V, and even without attenuation the first stage kept 191 mV
at ss. rx_term does pass 0.6 of the pad voltage (a 20 + 30 Ω split of each leg), but for signal level:
without it the stages compressed by 26–50 %. The rule stays guarded by the project's own row ``tail_headroom``
(``ctle.tail_vds_min_mv`` ≥ 80 at every corner, in ``signoff/akitap.toml``).

3. The second calibration needs an idle far end that nothing requests
---------------------------------------------------------------------
``offset_cal`` needs the far end idle, but the sequence cal → adapt → cal → adapt runs the second cal
while the far end may still send PRBS7; the ``cal`` shunt only attenuates data, so the SAR follows data
residue and overwrites good trims. No analog row shows it (the lane keeps trims at code 0).

Built: status and port bits ``req_idle`` and ``req_prbs``; the sequencer waits in a request state for
the user's acknowledgement (``CTRL.ack``, ``doc/registers.md``) before each cal and each adapt, with a
time-out. Shown by the logic bench's case ``obey_requests``: a far end that obeys only the requests trains
to ``ready`` with 0 errors, no calibration cycle saw data and no adapt or check cycle lacked it (the same
run as above).

4. The second calibration runs with the adapted h2 tap on
---------------------------------------------------------
With h2 adapted to, say, 20 mV, an even slicer's own previous decision feeds back through d(k−2)
during calibration: with 10 mV of offset left its input alternates between −10 and +30 mV, the SAR
sees half ones and can leave up to 20 mV against the 12 mV limit.

Built: the h2 output is forced to code 0 while ``cal`` is 1, in one assignment of ``rtl/rx_logic.sv``;
the adapted counter keeps its value and comes back after. The logic bench's lane has the h2 feedback of its
own decisions. Shown by the case ``cal_h2_live`` (h2 −20 codes before the first calibration, the adapted h2
of at least 15 codes before the second; h2 at 0 in every calibration cycle, residuals within bound), and by
the planted fault ``h2_live_in_cal``, which removes the forcing: the case then fails with residuals up to
18.4 mV in the first calibration.
