# Sense ratio at fs once the cells are written as the macro writes them

## What failed
The sense ratio bench wrote its cells with SL at VSS, while the macro lifted SL to VDD in erase and in program.
Written with SL lifted, as in the macro, an erased bit ended 50 mV lower (0.935 V instead of 0.986 V), and the
pooled ratio at fs, 1.95 V, 0 C fell to 1.73 over 20 mismatch draws (97 nA least Ion against 55.7 nA greatest Iref).
The CI figure of 3.83 came from the easier write. The same lower level made a rewritten row read slowly at fs.

## Cause
SL couples onto FG through Mr's gate overlap. An erase ends at a fixed tunnel-oxide voltage, so whatever lifts FG
during the pulse is charge that the erase does not remove, and FG drops by the same amount once SL returns to VSS.
At fs and 0 C Mr runs in weak inversion, where 50 mV is a factor of 2.3 in current.

## Attempts
1. SL lifted in program only. Erase does not need it, because the erase-inhibited rows keep Mr's gate well under
   5.5 V once their CG sits two diodes below VPP (see the readout gate note). The erased level returned to
   0.990 to 0.997 V over the corners (cell_window, ten writes).
2. Mr at W = 1.0 um with SL at VSS in program (a scratch run of the cell bench at tt). The programmed level rose
   from -0.11 V to +0.47 V, because Mr's inverted gate is a large capacitor to its channel during program while Cc
   is depleted, so it takes coupling away from CG. Rejected.
3. Mr at W = 0.84 um with SL at VDD in program. The lifted channel gives back most of the program coupling. The
   highest programmed level over the corners after ten writes is +0.135 V (ss, where SL is only 1.4 V), against
   -0.5 V at 1.95 V. Ion doubles.

## Fix
Attempts 1 and 3 together. The sense ratio bench now writes as the macro writes (SL at VSS in erase and at VDD in
program, the inhibit level on '1' bits, the previous state of each cell), and the stored levels that the macro
benches set by .ic are the worst of the cycled levels over the corners (0.990 V erased, 0.135 V programmed).
