# Column buffer input pair near triode at 0.5 V

## Failure
At fs_cold the buffer showed 1.2 mV of built-in offset with DATA at 0.5 V.

## Cause
The first NMOS mirror load (W 2, L 10) sat at 1.41 V of gate voltage, which left the PMOS input pair about 0.23 V across it, near its saturation voltage.

## Fix
A wider mirror (W 8, L 8) and a larger input pair (W 48, L 4). The pair keeps 0.57 V of margin at tt, and the built-in offset is under 55 uV at every corner and both ends of the range.
