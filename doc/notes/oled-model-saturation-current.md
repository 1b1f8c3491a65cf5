# OLED model ignored its saturation current

## Failure
The bench OLED read 2.45 V at 25 nA whatever value below about 1e-28 A was given for the diode's is, so it could not be fitted to 2.7 V.

## Cause
ngspice holds a diode model's is at a floor. The fitted value (8.6e-31 A with n = 2.03) is below it.

## Fix
The model keeps is at 1e-26 A and sets area to 8.6e-5, which scales the saturation current per instance. The model now reads 2.700 V at 25 nA and 25 C, 122 mV per decade, and -2.02 mV/K from 0 to 70 C.
