# VREF follower phase margin 60.8 deg

## Failure
The follower read 60.8 deg at tt, at the edge of the 60 deg row.

## Cause
The input pair's gate capacitance coupled its tail onto the tap-select node, which sits behind 70 to 170 kohm of string and pass gates. With that node held stiff the margin was 77 to 79 deg.

## Fix
A 1 pF MIM capacitor from the tap-select node to VSS. The margin is now 76 to 77.5 deg at every corner.
