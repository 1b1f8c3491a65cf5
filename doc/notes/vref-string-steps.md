# VREF step mismatch and corner spread of the string

## Failure
With each unit a single 1.41 um strip, the tap step had 1.8% sigma, and sampled steps reached 8.33 mV against 8 mV. With wider units the window fell to 250.4 mV at ff_hot.

## Cause
The contact head (221 ohm, 6.3% mismatch over the square root of width) dominates a short unit. Wider units then tracked the 1.41 um offset and top resistors poorly, because the kit's width bias moves narrow and wide poly by different amounts (0.78% against 0.19% at ss and ff).

## Fix
Every resistor is 1.41 um wide, and each unit is four strips in parallel. The step sigma is 0.024 mV, and the corner spread of the step is 0.2%.
