# Loop gain can't be measured inside a unity-gain cell

## Failure
The column buffer and the VREF follower are unity-gain inside their cells, so a loop-gain bench had no node at which to break the loop, and a bench that read the cell file for its inner subcircuits left those parts out of signoff's cell list.

## Cause
The open-loop amplifiers were subcircuits inside the cell files, not cells of their own.

## Fix
The open-loop amplifier of each block is a cell of its own: column_buffer_amplifier, and vref_divider with vref_follower. column_buffer and vref_dac are thin wrappers included by the benches, and the loop benches break the loop at the amplifier's inverting input.
