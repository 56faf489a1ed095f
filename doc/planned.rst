Parts not built yet
===================

The training logic, the real-number model and the lane on trained codes are
built (see the datasheet's Training and Real-number model sections). Two parts
remain, and ``signoff/pending`` lists them with every row that is still open.

The logic's flow
   One short script runs the kit's stock OpenROAD flow on the RX and TX logic
   at the slow and fast corners with a 5 % derate, through routing, and
   reports violations and setup and hold slack at each corner. Its SDC must
   carry false paths for the signals that are held steady while they cross
   clock domains (the dwell results, ``dwell_count`` and the deskew lane
   mask), and treat word_tx to ck_tx as a synchronous path between related
   clocks.

Every wire load doubled
   ``lane2x`` and ``model2x`` rerun the lane and the model with every block's
   ``cwire`` and the clock wire ladder's C doubled (``--wire-scale 2`` in the
   characterisation), on the codes that training finds with the same wires.
