Second tail too close to the widened pair
=========================================

When the second preamplifier's pair grew to 16 um, it was drawn as two fingers a side. With the
tail's fingers ending at x = -3.0 um, its n implant came within 0.375 um of the pair's, under the
0.38 um of nsdm.1. The tail now ends at x = -3.3 um.
