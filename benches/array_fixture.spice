.include oled.spice

* SUPPLIES
Vpix vpix_source 0 {vdd}
Rpix vpix_source vpix 1
Vcat cat 0 -2.1

* ARRAY
Xarray data vref vint vpix 0 anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7 anode8 anode9 anode10 anode11 anode12 anode13 anode14 anode15
+ sel0 pre0 ref0 cmp0 wr0 em0 sel1 pre1 ref1 cmp1 wr1 em1 sel2 pre2 ref2 cmp2 wr2 em2 sel3 pre3 ref3 cmp3 wr3 em3
+ sel4 pre4 ref4 cmp4 wr4 em4 sel5 pre5 ref5 cmp5 wr5 em5 sel6 pre6 ref6 cmp6 wr6 em6 sel7 pre7 ref7 cmp7 wr7 em7
+ sel8 pre8 ref8 cmp8 wr8 em8 sel9 pre9 ref9 cmp9 wr9 em9 sel10 pre10 ref10 cmp10 wr10 em10 sel11 pre11 ref11 cmp11 wr11 em11
+ sel12 pre12 ref12 cmp12 wr12 em12 sel13 pre13 ref13 cmp13 wr13 em13 sel14 pre14 ref14 cmp14 wr14 em14 sel15 pre15 ref15 cmp15 wr15 em15 pixel_array

* ROW WIRES
* Estimated 1 pF of row wire on every row line.
Cwire_sel0 sel0 0 1p
Cwire_pre0 pre0 0 1p
Cwire_ref0 ref0 0 1p
Cwire_cmp0 cmp0 0 1p
Cwire_wr0 wr0 0 1p
Cwire_em0 em0 0 1p
Cwire_sel1 sel1 0 1p
Cwire_pre1 pre1 0 1p
Cwire_ref1 ref1 0 1p
Cwire_cmp1 cmp1 0 1p
Cwire_wr1 wr1 0 1p
Cwire_em1 em1 0 1p
Cwire_sel2 sel2 0 1p
Cwire_pre2 pre2 0 1p
Cwire_ref2 ref2 0 1p
Cwire_cmp2 cmp2 0 1p
Cwire_wr2 wr2 0 1p
Cwire_em2 em2 0 1p
Cwire_sel3 sel3 0 1p
Cwire_pre3 pre3 0 1p
Cwire_ref3 ref3 0 1p
Cwire_cmp3 cmp3 0 1p
Cwire_wr3 wr3 0 1p
Cwire_em3 em3 0 1p
Cwire_sel4 sel4 0 1p
Cwire_pre4 pre4 0 1p
Cwire_ref4 ref4 0 1p
Cwire_cmp4 cmp4 0 1p
Cwire_wr4 wr4 0 1p
Cwire_em4 em4 0 1p
Cwire_sel5 sel5 0 1p
Cwire_pre5 pre5 0 1p
Cwire_ref5 ref5 0 1p
Cwire_cmp5 cmp5 0 1p
Cwire_wr5 wr5 0 1p
Cwire_em5 em5 0 1p
Cwire_sel6 sel6 0 1p
Cwire_pre6 pre6 0 1p
Cwire_ref6 ref6 0 1p
Cwire_cmp6 cmp6 0 1p
Cwire_wr6 wr6 0 1p
Cwire_em6 em6 0 1p
Cwire_sel7 sel7 0 1p
Cwire_pre7 pre7 0 1p
Cwire_ref7 ref7 0 1p
Cwire_cmp7 cmp7 0 1p
Cwire_wr7 wr7 0 1p
Cwire_em7 em7 0 1p
Cwire_sel8 sel8 0 1p
Cwire_pre8 pre8 0 1p
Cwire_ref8 ref8 0 1p
Cwire_cmp8 cmp8 0 1p
Cwire_wr8 wr8 0 1p
Cwire_em8 em8 0 1p
Cwire_sel9 sel9 0 1p
Cwire_pre9 pre9 0 1p
Cwire_ref9 ref9 0 1p
Cwire_cmp9 cmp9 0 1p
Cwire_wr9 wr9 0 1p
Cwire_em9 em9 0 1p
Cwire_sel10 sel10 0 1p
Cwire_pre10 pre10 0 1p
Cwire_ref10 ref10 0 1p
Cwire_cmp10 cmp10 0 1p
Cwire_wr10 wr10 0 1p
Cwire_em10 em10 0 1p
Cwire_sel11 sel11 0 1p
Cwire_pre11 pre11 0 1p
Cwire_ref11 ref11 0 1p
Cwire_cmp11 cmp11 0 1p
Cwire_wr11 wr11 0 1p
Cwire_em11 em11 0 1p
Cwire_sel12 sel12 0 1p
Cwire_pre12 pre12 0 1p
Cwire_ref12 ref12 0 1p
Cwire_cmp12 cmp12 0 1p
Cwire_wr12 wr12 0 1p
Cwire_em12 em12 0 1p
Cwire_sel13 sel13 0 1p
Cwire_pre13 pre13 0 1p
Cwire_ref13 ref13 0 1p
Cwire_cmp13 cmp13 0 1p
Cwire_wr13 wr13 0 1p
Cwire_em13 em13 0 1p
Cwire_sel14 sel14 0 1p
Cwire_pre14 pre14 0 1p
Cwire_ref14 ref14 0 1p
Cwire_cmp14 cmp14 0 1p
Cwire_wr14 wr14 0 1p
Cwire_em14 em14 0 1p
Cwire_sel15 sel15 0 1p
Cwire_pre15 pre15 0 1p
Cwire_ref15 ref15 0 1p
Cwire_cmp15 cmp15 0 1p
Cwire_wr15 wr15 0 1p
Cwire_em15 em15 0 1p

* OLEDS
* A 0 V source in each cathode reads the pixel current.
Xoled0 anode0 cathode0 oled
Vlight0 cathode0 cat 0
Xoled1 anode1 cathode1 oled
Vlight1 cathode1 cat 0
Xoled2 anode2 cathode2 oled
Vlight2 cathode2 cat 0
Xoled3 anode3 cathode3 oled
Vlight3 cathode3 cat 0
Xoled4 anode4 cathode4 oled
Vlight4 cathode4 cat 0
Xoled5 anode5 cathode5 oled
Vlight5 cathode5 cat 0
Xoled6 anode6 cathode6 oled
Vlight6 cathode6 cat 0
Xoled7 anode7 cathode7 oled
Vlight7 cathode7 cat 0
Xoled8 anode8 cathode8 oled
Vlight8 cathode8 cat 0
Xoled9 anode9 cathode9 oled
Vlight9 cathode9 cat 0
Xoled10 anode10 cathode10 oled
Vlight10 cathode10 cat 0
Xoled11 anode11 cathode11 oled
Vlight11 cathode11 cat 0
Xoled12 anode12 cathode12 oled
Vlight12 cathode12 cat 0
Xoled13 anode13 cathode13 oled
Vlight13 cathode13 cat 0
Xoled14 anode14 cathode14 oled
Vlight14 cathode14 cat 0
Xoled15 anode15 cathode15 oled
Vlight15 cathode15 cat 0
