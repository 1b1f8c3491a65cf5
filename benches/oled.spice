.subckt oled ANODE CATHODE
* Bench OLED: 2.70 V at 25 nA and 25 C, 122 mV per decade (n = 2.03), -2.0 mV/K from 0 to
* 70 C (eg fitted), 100 kohm in series and 30 fF from anode to cathode. ngspice ignores a
* model is below about 1e-28 A, so the saturation current of 8.6e-31 A is set as is times area.
Dlight JUNCTION CATHODE oled_diode area=8.6e-5
Rseries ANODE JUNCTION 100k
Canode ANODE CATHODE 30f
.model oled_diode d is=1e-26 n=2.03 eg=3.3 xti=0 rs=0 cjo=0 tnom=25
.ends oled
