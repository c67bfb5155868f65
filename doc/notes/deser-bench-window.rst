Deserialiser bench passed outside the retiming window
=====================================================

The first search for the deserialiser's retiming window passed where it should not. When every
slicer output moved by more than half a clock, the whole stream was captured one cycle later and
still compared without error at another alignment. The search now also requires the latency to
stay within half a cycle of the nominal run. The first latency figure at half speed was also four
cycles high, because the bench paired the launch time of one word with the bit index of the next,
and a test now keeps both from the same word.
