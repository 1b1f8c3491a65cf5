# Gamma string read twice in the command benches

## Failure
With the gamma blocks in benches/bias_fixture.spice, the black bench stopped at its first deck at tt (`signoff sim signoff/numpixcolumn.toml black --corner tt`). ngspice reported "Mismatch: 5 formal but 0 actual params" and could not compute any strip of gamma_string.

## Cause
A command bench includes the netlist that signoff writes for its cells, and then the bias fixture, which includes cells/gamma_reference.spice and cells/gamma_string.spice again. ngspice ignores the second definition of each subcircuit, but the string's own .param lines, which held the strip lengths, were taken as formal parameters of the ignored copy and left the strips without a length. The decks are not affected, because signoff drops their own copies of the cells.

## Fix
The bias fixture and the gamma benches no longer include any listed cell. signoff writes gamma_reference, gamma_string and code_decoder into every run's netlist, so a deck or command bench needs only the wrappers (column_buffer, vref_dac, vint_generator). Every strip of gamma_string also carries its length as a number, so the cell holds no .param. The black bench then runs through (16.98 pA at trim code 11 at tt).
