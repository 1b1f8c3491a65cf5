.include pixel.spice

.subckt pixel_array DATA VREF VINT VPIX VSS ANODE0 ANODE1 ANODE2 ANODE3 ANODE4 ANODE5 ANODE6 ANODE7 ANODE8 ANODE9 ANODE10 ANODE11 ANODE12 ANODE13 ANODE14 ANODE15
+ SEL0 PRE0 REF0 CMP0 WR0 EM0 SEL1 PRE1 REF1 CMP1 WR1 EM1 SEL2 PRE2 REF2 CMP2 WR2 EM2 SEL3 PRE3 REF3 CMP3 WR3 EM3
+ SEL4 PRE4 REF4 CMP4 WR4 EM4 SEL5 PRE5 REF5 CMP5 WR5 EM5 SEL6 PRE6 REF6 CMP6 WR6 EM6 SEL7 PRE7 REF7 CMP7 WR7 EM7
+ SEL8 PRE8 REF8 CMP8 WR8 EM8 SEL9 PRE9 REF9 CMP9 WR9 EM9 SEL10 PRE10 REF10 CMP10 WR10 EM10 SEL11 PRE11 REF11 CMP11 WR11 EM11
+ SEL12 PRE12 REF12 CMP12 WR12 EM12 SEL13 PRE13 REF13 CMP13 WR13 EM13 SEL14 PRE14 REF14 CMP14 WR14 EM14 SEL15 PRE15 REF15 CMP15 WR15 EM15

* END DUMMIES
* Every row line and the anode held at VSS, so every switch is off.
XDUMMY0 DATA VREF VINT VPIX VSS VSS VSS VSS VSS VSS VSS VSS pixel
XDUMMY1 DATA VREF VINT VPIX VSS VSS VSS VSS VSS VSS VSS VSS pixel

* ROWS
XROW0 DATA VREF VINT VPIX VSS SEL0 PRE0 REF0 CMP0 WR0 EM0 ANODE0 pixel
XROW1 DATA VREF VINT VPIX VSS SEL1 PRE1 REF1 CMP1 WR1 EM1 ANODE1 pixel
XROW2 DATA VREF VINT VPIX VSS SEL2 PRE2 REF2 CMP2 WR2 EM2 ANODE2 pixel
XROW3 DATA VREF VINT VPIX VSS SEL3 PRE3 REF3 CMP3 WR3 EM3 ANODE3 pixel
XROW4 DATA VREF VINT VPIX VSS SEL4 PRE4 REF4 CMP4 WR4 EM4 ANODE4 pixel
XROW5 DATA VREF VINT VPIX VSS SEL5 PRE5 REF5 CMP5 WR5 EM5 ANODE5 pixel
XROW6 DATA VREF VINT VPIX VSS SEL6 PRE6 REF6 CMP6 WR6 EM6 ANODE6 pixel
XROW7 DATA VREF VINT VPIX VSS SEL7 PRE7 REF7 CMP7 WR7 EM7 ANODE7 pixel
XROW8 DATA VREF VINT VPIX VSS SEL8 PRE8 REF8 CMP8 WR8 EM8 ANODE8 pixel
XROW9 DATA VREF VINT VPIX VSS SEL9 PRE9 REF9 CMP9 WR9 EM9 ANODE9 pixel
XROW10 DATA VREF VINT VPIX VSS SEL10 PRE10 REF10 CMP10 WR10 EM10 ANODE10 pixel
XROW11 DATA VREF VINT VPIX VSS SEL11 PRE11 REF11 CMP11 WR11 EM11 ANODE11 pixel
XROW12 DATA VREF VINT VPIX VSS SEL12 PRE12 REF12 CMP12 WR12 EM12 ANODE12 pixel
XROW13 DATA VREF VINT VPIX VSS SEL13 PRE13 REF13 CMP13 WR13 EM13 ANODE13 pixel
XROW14 DATA VREF VINT VPIX VSS SEL14 PRE14 REF14 CMP14 WR14 EM14 ANODE14 pixel
XROW15 DATA VREF VINT VPIX VSS SEL15 PRE15 REF15 CMP15 WR15 EM15 ANODE15 pixel
.ends pixel_array
