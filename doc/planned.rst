Parts not built yet
===================

These parts come after the transistor lane. The rules below are the ones
that the second review of the plan added, and each part must carry them when
it is built. ``signoff/pending`` lists every part and row that is still open.

Training sequencer
------------------

The sequencer follows the plan's order: clock detect, offset calibration,
pulse-peak search and word alignment, started by ``train_start`` on the RX
die, with lane valid low throughout. Three rules are added.

Marker hunt
   After reset a lane sits at its default delay code, which may sample
   between the lobes where the eight-ones marker never shows. While it hunts
   for the marker the sequencer steps the delay code through its whole range
   (every eighth code is enough, since a lobe is wider than eight steps). It
   ignores a loss of frame lock that its own threshold probes cause, and
   repeats the search only when lock is absent at the chosen code with the
   calibrated threshold.

Reciprocal frames on alternate lanes
   Even data lanes send PRBS7 as x^7 + x^6 + 1 and odd lanes send the
   reciprocal x^7 + x + 1, each with a matching checker. A lane whose TX coil
   is open then cannot train on its neighbours' frames, which reach it at
   about 4.4 pH each on the short stack. The open-coil case runs on both
   stacks with cross-die neighbour coupling in the model.

Margin check in mission mode
   The clock-only path (limiter, buffer, wire and delay line) moves against
   the data path when the supply or temperature changes after training. A
   scheduled check has the TX send frames while the RX probes a few codes
   around its current delay code and recentres. The drift allowed between
   two checks is stated with the check, and a model case trains at one supply
   and temperature and runs at another.
