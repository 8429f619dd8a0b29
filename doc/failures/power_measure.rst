Power measure lost to a second transient
========================================

The first power run at tt printed no average_mw. The deck had both a ``.tran`` line and a ``run``
in its control block, and in batch mode ngspice ran the transient twice. The first pass measured
1.119 mW, and on the second pass the ``param`` measure failed to re-read its expression, so the
figure was void. The control block now only sets the thread count, and the batch run of the
``.tran`` line is the only one. The CI run of ``signoff run signoff/sawtail.toml`` then measured
1.14 mW at tt on the schematic.
