.include column_buffer_amplifier.spice

* The open-loop amplifier is a cell of its own so that the loop-gain bench can break the feedback.
.subckt column_buffer INP OUT IBIAS VPIX VSS
XAMPLIFIER INP OUT OUT IBIAS VPIX VSS column_buffer_amplifier
.ends column_buffer
