Crossing verdicts at corners of their own
=========================================

The crossing script takes each row's verdict from what ``signoff sim`` prints. Its first run in
this revision (``python -m sawtail.crossings --jobs 4`` on commit 7bd1741) reported 13 of 25
bench runs as failed, although every figure was within its limit: "signoff printed no verdict".

Cause: the two crossings that change resistors and capacitors run on a scratch configuration
with corners of their own, and that configuration carried no rows, so signoff had nothing to
judge there. The margin rows are held over 20 mismatch samples, and a run of the nominal die
(``--samples 0``) gets no verdict on them at any corner.

Fix: the scratch configuration holds every row of the project's configuration at its crossing
corners (sawtail/crossings.py, crossing_rows), so signoff judges them as at a locked corner. A
row held over mismatch samples is shown as not judged beside its nominal figures and fails
nothing. The rerun on commit 912d882 gave verdicts for every other row; 24 of 25 bench runs met
them, and the one failure is the leakage bench at ss with low passives (doc/failures/leakage_ss_cold.rst).
