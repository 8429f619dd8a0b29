Where the read-0 margin spreads
===============================

The read-0 margin is the offset less the split (RBL less VREF) at the sense point, so its spread over
mismatch is the split's spread and the offset's. We ran the margin bench over its 20 fixed-seed samples
at code 6 and at code 3 at tt and ff_hot, with the first design's delay line and amplifier on the
extracted column (``signoff sim signoff/sawtail.toml margin --corner C --samples 20`` on commit 1c55861,
with trim/codes.csv set to the code in a scratch copy). Besides its margins, the bench prints for every
sample the time from the read wordline's 50% point to the sense point in the read of 0, and the
bitline's slope between 95% and 80% of the supply.

Figures
-------

=================================================  ==========  ==========  ==========  ==========
20 samples, extracted column                        tt code 6   tt code 3   ff_hot 6    ff_hot 3
=================================================  ==========  ==========  ==========  ==========
Bitline fall at the sense point, mean (mV)           765         1221        603         1039
Split sigma (mV)                                     74.3        89.5        61.5        73.5
Split sigma over the fall                            9.7%        7.3%        10.2%       7.1%
Wordline to sense point, sigma (ps)                  5.95        9.40        5.22        4.89
Its share: sigma times the mean slope (mV)           19.2        30.4        22.3        21.0
Slope sigma over its mean                            4.4%        4.6%        4.1%        3.4%
Its share: that times the fall (mV)                  33.9        56.3        24.7        35.0
Offset mean / sigma (mV)                             3.1 / 16.6  0.2 / 15.3  -6.7 / 16.0 -9.7 / 17.0
Read-0 margin, mean less 3 sigma (mV)                355         756         206         613
=================================================  ==========  ==========  ==========  ==========

Method
------

The selected cell's read current sets the slope, and the delay line with the decoder sets the time from
the wordline to the sense point, so each share is that figure's sigma times the other's mean. The
amplifier's share is the offset's sigma, which does not depend on the code. The two shares of the split
scale with the fall, and the offset does not, so the codes tell them apart.

The same sample keeps its place at both codes. The split at code 6 and at code 3 correlate by 0.975 at
tt and 0.89 at ff_hot, and the extra fall from code 6 to code 3 (456 mV at tt, 436 mV at ff_hot) varies by
only 23.7 and 34.0 mV, 5.2% and 7.8% of itself. That is what the slope and the wordline-to-SE time give
for the 123 ps (tt) and 80 ps (ff_hot) of more ramp. Most of the split's spread is therefore laid down early in the read, before
code 6 fires. A fit of the split's sigma at the two codes to a fixed part and a part in proportion to the
fall gives 54 to 63 mV and 4.8 to 5.2% of the fall.

The early part follows the read current too. Over the samples the split at code 6 regresses on the
slope with 481 ps at tt and 259 ps at ff_hot, where the slope alone would give the fall over the slope
(237 and 141 ps), so a strong cell both falls faster and starts sooner. With the slope and the wordline-to-SE time together the
regression explains 93% of the split's variance at tt (a residual sigma of 19 mV) and 84% at ff_hot (25 mV).

The early part is not the wordline's edge. The read wordline rises in 206 ps (10 to 90% at tt), and a
row gate of twice the width, tried in a scratch copy, sharpened it by only 6% and left the split's sigma
at 84 mV over the 14 samples that ran (tt, code 6). In sample 8 the bitline reaches 99% of the supply
43 ps after the wordline's 50% point, and in sample 6 after 6 ps, so the two cells differ in when they
turn on by far more than a threshold shift moves on that edge. The cell conducts below threshold while
its wordline rises, where its current depends exponentially on the threshold, and that charge stays
on the bitline. A wordline driver of twice the width (8/0.15 and 4/0.15, with the row gate doubled)
shortened the edge to 126 ps and moved the sigma only from 74 to 67 mV (18 samples, tt, code 6, scratch
copy), so we kept the driver and sized the step for the spread.

Conclusion
----------

The selected cell's read current is the largest part, 42 to 66 mV of the split's 61 to 74 mV at code 6
(regression shares), much of it in when the discharge starts rather than in its slope. The delay line
and decoder give 19 to 22 mV, and the amplifier 15 to 17 mV. Because the early part does not shrink with
the fall, a trim that moves the edge close to VREF keeps most of it, and each step must be sized for a
spread of about 50 mV near the edge, not for 11% of a smaller fall.
