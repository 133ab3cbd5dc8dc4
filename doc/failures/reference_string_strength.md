# Reference string too strong at fs

## What failed
The first reference was three minimum-width pfet_01v8 at L = 20 um, the longest the kit's model bins allow. At fs,
1.95 V it passed about 280 nA against about 490 nA from the weakest erased cell, a ratio under 2. Three thick-oxide
pfet_g5v0d10v5 at L = 20 um still passed 127 nA, and sense_margin gave 2.3 at fs, 1.95 V, 0 C with 8 instances a run.

## Cause
fs is the fast-pMOS, slow-nMOS corner, so Iref is at its largest where Ion is at its smallest. The string's gates sit at
VSS, so its overdrive grows with VDD while the cell current does not.

## Fix
Each of the three string devices is a thick-oxide pMOS of L = 45 um at minimum width. Because the model bins stop at
L = 20 um, each is simulated as three L = 15 um segments in series. Iref at fs, 1.95 V is now about 55 nA and the
sense_margin runs at fs gave 6.8 and above.
