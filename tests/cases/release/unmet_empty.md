# Unmet figures

No row: every target is met.

End of list: 0 row(s); crc32 54640471 of the lines above.
