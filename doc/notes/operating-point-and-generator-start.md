# Operating point and the generator's start

## Failure
The tempco bench at ss_cold trims at 25 C, and with the VINT generator in place its first trim read code 1 at 0.58 nA and code 16 at 108 nA, asked for code -29 and held the trim at 0. Mid-gray then read 43.5 to 44.7 nA at every temperature.

    signoff sim signoff/numpixcolumn.toml tempco --corner ss_cold

## Cause
At the ss process and 25 C the operating point of the column deck does not converge at gmin 1e-15 S (dynamic gmin, true gmin and source stepping all fail), and ngspice falls back to a transient operating point. With VINT held by a source the same deck fails in the same way, so the generator is not the cause of the failure, but it is the block that suffers from it. The fallback left VINT at 0.1 mV, and the generator's dominant pole then slews at about 0.3 V/us, so VINT reached 0.30 V only after 8 us and was still moving by 1 mV at 20 us. The first line, which starts at 1 us, was written with VINT sweeping through its compensation. The other corners and temperatures converged.

## Fix
- The column benches (benches/column_bench.py) add rshunt = 1e15 ohm. The operating point then converges by gmin stepping at ss and 25 C, and VINT sits at 0.313 V from the start. The shunt adds about 1 fA on a held node at 1.2 V, against junction leakage of tens of fA at 70 C, and lines of 7.7 us and a black run of 600 us see a few microvolts from it. The droop bench, whose figure is the held node's leakage, keeps its own options and no shunt.
- Every column bench run now measures VINT at the first line's start and half-way there, and fails if VINT lies outside 0.03 to 0.6 V or moved by more than 0.5 mV. A future start of this kind fails the bench rather than bending its figure.
- At ss_cold the tempco bench then trims to code 23 and reads 20.69, 21.71 and 23.41 nA at 0, 25 and 70 C (0.178 %/K).
