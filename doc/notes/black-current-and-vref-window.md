# Black current over the limit with VREF near 1.2 V

## Failure
With k at 0.57 and VREF at 1.2 V, black (DATA 0.5 V) read 198 pA at 70 C in a single-pixel run at tt, against 50 pA. At black V(G,S) was only 0.70 V, close to the threshold at 70 C.

## Cause
The 5 V NMOS has a subthreshold swing of 120 to 140 mV per decade at L 20 um (gm/ID table), and the anode falls toward VINT at black, which lowers the body-effect threshold by about 0.1 V. The effective swing seen from the data side is near 190 mV per decade. The settled gate also sits 0.3 V or more above threshold after 4 us of compensation, so the code range starts well above the square law's zero, and 0.7 V of data below it was not enough.

## Fix
- CCP raised to 283 fF and CST set to 72 fF, so k is 0.68 (measured from the gate step).
- The code range moved to the top of the data range (code 16 at 2.245 V), which puts VREF's middle code at 1.60 V. The string's offset resistor moved the window to 1.474 V to 1.719 V.
- Black then read 25 pA at tt and 70 C, and 12 to 36 pA at the other corners at 70 C (single pixel with bench sources).
