# Logic: NINT read back a rejected N

NINT held the N for the next FRAC write and returned it on a read. After a rejected word, NINT read the bad N while the synthesiser ran on the previous word, and the bad N stayed waiting, so a later FRAC write alone was rejected again.

## Fix

NINT and FRAC read the word in use. A NINT write is held for the next FRAC write, and a rejected word returns the held N to the N in use, so a FRAC write alone after a rejection changes F only. The logic bench checks NINT after each of five bad words in lock, and a FRAC write after N 15 that commits N 13 F 47250 in the same band. The previous logic read 15, 6, 14, 14 and 0 after the bad words and rejected the FRAC write.
