===================================
Substrate tie implant under pSD.k
===================================

The first run of the kit's DRC on the drawn array reported 192 errors of
pSD.k (pSD area at least 0.25 um2), one at every substrate tie of the array.

Cause: each tie was drawn as a 0.30 by 0.46 um p+ diffusion around its
contact, which the GDS writer grows to a 0.36 by 0.52 um implant of 0.19 um2.
Magic's own rule set has no area rule on the implant, so its DRC passed.

Fix: the tie diffusion was lengthened along the rail to 0.30 by 0.70 um, an
implant of 0.27 um2. The kit's DRC then passed with no error, and the farthest
N+ area moved from 1.69 to 1.58 um from a tie.
