# Reference current after a '1' with a one-sided cut-off

## What failed
With the feedback switch only at the supply end of the string, ref_static at ff read about 100 nA after a '1' had
resolved, against a limit of 10 nA.

## Cause
The long string holds a large channel charge. Once the top switch opened, that charge kept draining into the bitline
for microseconds, which the bench counts as reference current.

## Fix
A second switch, closed by the same decision node, cuts the string at its bitline end. The charge then stays in the
string between reads, and ref_static at ff reads 3.7 nA.
