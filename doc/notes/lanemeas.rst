Lane measurement
================

1 Repeated time stamps in ngspice waveforms
-------------------------------------------

The first cut of the input checks required strictly rising time. A
behavioural lane run of 175 ns, written by wrdata with eight significant
digits, was rejected because about a dozen pairs of accepted points past
110 ns carried one printed time stamp. The checks now merge repeated stamps (the first point
is kept) and raise only on time that runs backwards. A test folds an eye on a
waveform with more than 1000 repeated stamps.

2 Eye height read low on a coarse waveform
------------------------------------------

The known-answer eye of a first-order response (tau = 0.5 UI) read 288.3 mV
against the closed form of 291.7 mV on a time grid of 10 ps mean step. The
best phase of that eye sits on the kink at the end of a bit, and linear
interpolation between the points on either side of the kink cuts the peak by
about the slope times half a step. The test waveform is now sampled at 3 ps,
which gives 290.0 mV. The measurement itself was left as it is, because the
error always lowers the height, so a transient with a coarse step can only
understate the eye.

3 Filter test that passed without the filter
---------------------------------------------

The first test of the isolated-sample filter flipped the picked sample of
every seventh bit. Where the next bit differed, the flip also left the
fourth sample of the bit isolated, and the added transitions moved the
boundary from 1 to 0. The pick then missed every flipped sample, so the test
passed with the filter removed. The test now flips only bits that are
followed by an equal bit, and it checks the boundary as well as the errors.
