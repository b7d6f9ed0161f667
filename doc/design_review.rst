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

Rule for the logic and the model (not built yet): the first adaptation is gated on signal presence
(no loss of signal) only; checker lock is required after convergence, before ``ready``. The model uses
the same gate. The logic bench gets a case that starts with a closed eye. Pending under ``review2-1``.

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

Rule for the logic (not built yet): status bits that request "far end idle" and "far end PRBS7", with a
user acknowledgement; the sequencer waits for it before each cal and each adapt. Tested with a far end
that obeys only these requests. Pending under ``review2-3``.

4. The second calibration runs with the adapted h2 tap on
---------------------------------------------------------
With h2 adapted to, say, 20 mV, an even slicer's own previous decision feeds back through d(k−2)
during calibration: with 10 mV of offset left its input alternates between −10 and +30 mV, the SAR
sees half ones and can leave up to 20 mV against the 12 mV limit.

Rule for the logic (not built yet): the h2 contribution is forced to zero (code 0) throughout every
calibration and the adapted code restored afterwards; the logic bench's slicer model includes h2
feedback with a non-zero code before the second cal. Pending under ``review2-4``.
