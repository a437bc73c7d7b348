# Comparator: no self-trigger and a 25 mV offset in the first cut

The first comparator used the floating trim capacitors as the low-power reservoir and moved them across the FIA outputs at ln_en. At typical the latch never fired by itself before ln_en, and code 16 left an offset of about +20 to +30 mV, so +0.5 mV and +20 mV were decided the wrong way.

The cause was twofold. The trim capacitors carried the whole reservoir voltage into the outputs, so a small mismatch of their switches gave a large charge step. The FIA outputs also sat low and saturated within 2 ns, so the detection devices never saw enough gate drive.

The fix was a new comparator: a separate Cr1, outputs reset to mid-supply by charge sharing, and trim units of 2.6 fF that are held at vss in reset and joined to one output at ln_en. The comparator design note has the present figures.
