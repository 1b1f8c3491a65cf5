.include pixel_array.spice

.subckt pixel_tile DATA_LEFT VREF_LEFT VINT_LEFT VPIX_LEFT ANODE0_LEFT ANODE1_LEFT ANODE2_LEFT
+ ANODE3_LEFT ANODE4_LEFT ANODE5_LEFT ANODE6_LEFT ANODE7_LEFT ANODE8_LEFT ANODE9_LEFT ANODE10_LEFT
+ ANODE11_LEFT ANODE12_LEFT ANODE13_LEFT ANODE14_LEFT ANODE15_LEFT DATA_MIDDLE VREF_MIDDLE
+ VINT_MIDDLE VPIX_MIDDLE ANODE0_MIDDLE ANODE1_MIDDLE ANODE2_MIDDLE ANODE3_MIDDLE ANODE4_MIDDLE
+ ANODE5_MIDDLE ANODE6_MIDDLE ANODE7_MIDDLE ANODE8_MIDDLE ANODE9_MIDDLE ANODE10_MIDDLE
+ ANODE11_MIDDLE ANODE12_MIDDLE ANODE13_MIDDLE ANODE14_MIDDLE ANODE15_MIDDLE DATA_RIGHT VREF_RIGHT
+ VINT_RIGHT VPIX_RIGHT ANODE0_RIGHT ANODE1_RIGHT ANODE2_RIGHT ANODE3_RIGHT ANODE4_RIGHT
+ ANODE5_RIGHT ANODE6_RIGHT ANODE7_RIGHT ANODE8_RIGHT ANODE9_RIGHT ANODE10_RIGHT ANODE11_RIGHT
+ ANODE12_RIGHT ANODE13_RIGHT ANODE14_RIGHT ANODE15_RIGHT VSS SEL0 PRE0 REF0 CMP0 WR0 EM0 SEL1 PRE1
+ REF1 CMP1 WR1 EM1 SEL2 PRE2 REF2 CMP2 WR2 EM2 SEL3 PRE3 REF3 CMP3 WR3 EM3 SEL4 PRE4 REF4 CMP4 WR4
+ EM4 SEL5 PRE5 REF5 CMP5 WR5 EM5 SEL6 PRE6 REF6 CMP6 WR6 EM6 SEL7 PRE7 REF7 CMP7 WR7 EM7 SEL8 PRE8
+ REF8 CMP8 WR8 EM8 SEL9 PRE9 REF9 CMP9 WR9 EM9 SEL10 PRE10 REF10 CMP10 WR10 EM10 SEL11 PRE11 REF11
+ CMP11 WR11 EM11 SEL12 PRE12 REF12 CMP12 WR12 EM12 SEL13 PRE13 REF13 CMP13 WR13 EM13 SEL14 PRE14
+ REF14 CMP14 WR14 EM14 SEL15 PRE15 REF15 CMP15 WR15 EM15

* COLUMNS
XLEFT DATA_LEFT VREF_LEFT VINT_LEFT VPIX_LEFT VSS ANODE0_LEFT ANODE1_LEFT ANODE2_LEFT ANODE3_LEFT
+ ANODE4_LEFT ANODE5_LEFT ANODE6_LEFT ANODE7_LEFT ANODE8_LEFT ANODE9_LEFT ANODE10_LEFT ANODE11_LEFT
+ ANODE12_LEFT ANODE13_LEFT ANODE14_LEFT ANODE15_LEFT SEL0 PRE0 REF0 CMP0 WR0 EM0 SEL1 PRE1 REF1
+ CMP1 WR1 EM1 SEL2 PRE2 REF2 CMP2 WR2 EM2 SEL3 PRE3 REF3 CMP3 WR3 EM3 SEL4 PRE4 REF4 CMP4 WR4 EM4
+ SEL5 PRE5 REF5 CMP5 WR5 EM5 SEL6 PRE6 REF6 CMP6 WR6 EM6 SEL7 PRE7 REF7 CMP7 WR7 EM7 SEL8 PRE8 REF8
+ CMP8 WR8 EM8 SEL9 PRE9 REF9 CMP9 WR9 EM9 SEL10 PRE10 REF10 CMP10 WR10 EM10 SEL11 PRE11 REF11 CMP11
+ WR11 EM11 SEL12 PRE12 REF12 CMP12 WR12 EM12 SEL13 PRE13 REF13 CMP13 WR13 EM13 SEL14 PRE14 REF14
+ CMP14 WR14 EM14 SEL15 PRE15 REF15 CMP15 WR15 EM15 pixel_array
XMIDDLE DATA_MIDDLE VREF_MIDDLE VINT_MIDDLE VPIX_MIDDLE VSS ANODE0_MIDDLE ANODE1_MIDDLE
+ ANODE2_MIDDLE ANODE3_MIDDLE ANODE4_MIDDLE ANODE5_MIDDLE ANODE6_MIDDLE ANODE7_MIDDLE ANODE8_MIDDLE
+ ANODE9_MIDDLE ANODE10_MIDDLE ANODE11_MIDDLE ANODE12_MIDDLE ANODE13_MIDDLE ANODE14_MIDDLE
+ ANODE15_MIDDLE SEL0 PRE0 REF0 CMP0 WR0 EM0 SEL1 PRE1 REF1 CMP1 WR1 EM1 SEL2 PRE2 REF2 CMP2 WR2 EM2
+ SEL3 PRE3 REF3 CMP3 WR3 EM3 SEL4 PRE4 REF4 CMP4 WR4 EM4 SEL5 PRE5 REF5 CMP5 WR5 EM5 SEL6 PRE6 REF6
+ CMP6 WR6 EM6 SEL7 PRE7 REF7 CMP7 WR7 EM7 SEL8 PRE8 REF8 CMP8 WR8 EM8 SEL9 PRE9 REF9 CMP9 WR9 EM9
+ SEL10 PRE10 REF10 CMP10 WR10 EM10 SEL11 PRE11 REF11 CMP11 WR11 EM11 SEL12 PRE12 REF12 CMP12 WR12
+ EM12 SEL13 PRE13 REF13 CMP13 WR13 EM13 SEL14 PRE14 REF14 CMP14 WR14 EM14 SEL15 PRE15 REF15 CMP15
+ WR15 EM15 pixel_array
XRIGHT DATA_RIGHT VREF_RIGHT VINT_RIGHT VPIX_RIGHT VSS ANODE0_RIGHT ANODE1_RIGHT ANODE2_RIGHT
+ ANODE3_RIGHT ANODE4_RIGHT ANODE5_RIGHT ANODE6_RIGHT ANODE7_RIGHT ANODE8_RIGHT ANODE9_RIGHT
+ ANODE10_RIGHT ANODE11_RIGHT ANODE12_RIGHT ANODE13_RIGHT ANODE14_RIGHT ANODE15_RIGHT SEL0 PRE0 REF0
+ CMP0 WR0 EM0 SEL1 PRE1 REF1 CMP1 WR1 EM1 SEL2 PRE2 REF2 CMP2 WR2 EM2 SEL3 PRE3 REF3 CMP3 WR3 EM3
+ SEL4 PRE4 REF4 CMP4 WR4 EM4 SEL5 PRE5 REF5 CMP5 WR5 EM5 SEL6 PRE6 REF6 CMP6 WR6 EM6 SEL7 PRE7 REF7
+ CMP7 WR7 EM7 SEL8 PRE8 REF8 CMP8 WR8 EM8 SEL9 PRE9 REF9 CMP9 WR9 EM9 SEL10 PRE10 REF10 CMP10 WR10
+ EM10 SEL11 PRE11 REF11 CMP11 WR11 EM11 SEL12 PRE12 REF12 CMP12 WR12 EM12 SEL13 PRE13 REF13 CMP13
+ WR13 EM13 SEL14 PRE14 REF14 CMP14 WR14 EM14 SEL15 PRE15 REF15 CMP15 WR15 EM15 pixel_array

.ends pixel_tile
