Read wordline too slow for the drawn load
=========================================

The first cut sized the wordline driver for an estimated 10 fF of wire across 16 columns. The
drawn column carries 2.8 fF of each read wordline and 3.1 fF of each write wordline in its own
extraction, so with the gates a read wordline in the macro is about 57 fF and a write wordline
about 74 fF. Once the one-column rig carried those loads, the trim bench (extracted column)
found the read-0 split at sense enable at code 7 only -40 mV at ff_hot and +7.5 mV at sf_cold,
where the 2 um pull-up is slow and the delay line, which copies the nMOS read stack, is fast.
Code 7 still passed, so the trim chose code 6 with just one step of margin.

The pull-up of the wordline driver went from 2 to 4 um, and its pull-down from 1 to 2 um to keep
the fall as fast as the rise. The margin bench at sf_cold on the nominal die (extracted) then
read a split of -632 mV at code 6, against -68 mV with the 2 um driver. The replica wordline,
which decides when the input latches reopen, was loaded for a 28 fF wordline and now carries
85 fF, the drawn write wordline with the extra that its gates need. After the change the trim
bench at every corner chose code 6 again, with read-0 splits of -374 (ff_hot) to -854 mV
(ss_cold) at code 6.
