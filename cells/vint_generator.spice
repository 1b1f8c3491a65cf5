.subckt vint_generator VINT VBE REFIN IBIAS VPIX VSS
XREFERENCE VBE FB VINT REFIN IBIAS VPIX VSS vint_reference
XAMPLIFIER VBE FB VINT IBIAS VPIX VSS vint_amplifier
.ends vint_generator
