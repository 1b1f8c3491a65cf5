# Column buffer phase margin 47 deg at ff_hot

## Failure
The buffer's loop read 47 deg of phase margin at ff_hot.

## Cause
The second stage had been lengthened to L 8 to match the mirror, which doubled the capacitance on the first stage's output and pulled the second pole down.

## Fix
Second-stage units of W 4, L 4 at the mirror's current density (gate voltages within 15 mV), and the nulling resistor raised from 10 to 20 kohm. The margin is now at least 71 deg at every corner.
