.subckt column_buffer INP OUT IBIAS VPIX VSS
* The open-loop amplifier is a cell of its own, so the loop-gain bench can break the feedback.
XAMPLIFIER INP OUT OUT IBIAS VPIX VSS column_buffer_amplifier
.ends column_buffer
