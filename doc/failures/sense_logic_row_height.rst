Sense amplifier logic rows drawn into their tap strip
=====================================================

The gates of the sense amplifier sit in two rows that share a VDD tap strip, and each row is as
tall as the met1 tracks in its gap need. The first drawing sized both rows before the met2 columns
of seta_b, setb_b and ready were placed. Those columns widen the spans of their nets, so the
drawn rows needed more tracks than the sized ones, and the upper row's pMOS ran into the VDD strip.
KLayout and Magic reported 39 failing rule entries there, among them difftap.3, nsdm_psdm_overlap and
licon.5 (signoff DRC of sawtail_sense alone, from a scratch configuration of kind analog).

The columns are now chosen first, from the pin positions of the upper row, and the trial drawings
that size both rows get the same track entries as the real ones.
