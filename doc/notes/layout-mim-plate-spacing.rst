Bias strap too close to a MIM bottom plate
==========================================

The first whole interpolator failed capm.2b_a in the KLayout deck and capm.11 in Magic: the met3
strap that brings nbias from the unit cell rows to the bias column ran 0.95 um from the met3
bottom plate of the buffer's outer slew capacitor. The deck asks for 1.2 um between a bottom
plate and other met3, and Magic for 1.34 um between capm and unrelated met3. The bias column and
the array moved 0.6 um to the right, which leaves 1.55 um.
