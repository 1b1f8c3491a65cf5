* ROWS 1 TO 15 IN EMISSION
Rhold_sel1 sel1 0 2k
Rhold_pre1 pre1 0 2k
Rhold_ref1 ref1 0 2k
Rhold_cmp1 cmp1 0 2k
Rhold_wr1 wr1 0 2k
Rhold_em1 em1 vpix 2k
Rhold_sel2 sel2 0 2k
Rhold_pre2 pre2 0 2k
Rhold_ref2 ref2 0 2k
Rhold_cmp2 cmp2 0 2k
Rhold_wr2 wr2 0 2k
Rhold_em2 em2 vpix 2k
Rhold_sel3 sel3 0 2k
Rhold_pre3 pre3 0 2k
Rhold_ref3 ref3 0 2k
Rhold_cmp3 cmp3 0 2k
Rhold_wr3 wr3 0 2k
Rhold_em3 em3 vpix 2k
Rhold_sel4 sel4 0 2k
Rhold_pre4 pre4 0 2k
Rhold_ref4 ref4 0 2k
Rhold_cmp4 cmp4 0 2k
Rhold_wr4 wr4 0 2k
Rhold_em4 em4 vpix 2k
Rhold_sel5 sel5 0 2k
Rhold_pre5 pre5 0 2k
Rhold_ref5 ref5 0 2k
Rhold_cmp5 cmp5 0 2k
Rhold_wr5 wr5 0 2k
Rhold_em5 em5 vpix 2k
Rhold_sel6 sel6 0 2k
Rhold_pre6 pre6 0 2k
Rhold_ref6 ref6 0 2k
Rhold_cmp6 cmp6 0 2k
Rhold_wr6 wr6 0 2k
Rhold_em6 em6 vpix 2k
Rhold_sel7 sel7 0 2k
Rhold_pre7 pre7 0 2k
Rhold_ref7 ref7 0 2k
Rhold_cmp7 cmp7 0 2k
Rhold_wr7 wr7 0 2k
Rhold_em7 em7 vpix 2k
Rhold_sel8 sel8 0 2k
Rhold_pre8 pre8 0 2k
Rhold_ref8 ref8 0 2k
Rhold_cmp8 cmp8 0 2k
Rhold_wr8 wr8 0 2k
Rhold_em8 em8 vpix 2k
Rhold_sel9 sel9 0 2k
Rhold_pre9 pre9 0 2k
Rhold_ref9 ref9 0 2k
Rhold_cmp9 cmp9 0 2k
Rhold_wr9 wr9 0 2k
Rhold_em9 em9 vpix 2k
Rhold_sel10 sel10 0 2k
Rhold_pre10 pre10 0 2k
Rhold_ref10 ref10 0 2k
Rhold_cmp10 cmp10 0 2k
Rhold_wr10 wr10 0 2k
Rhold_em10 em10 vpix 2k
Rhold_sel11 sel11 0 2k
Rhold_pre11 pre11 0 2k
Rhold_ref11 ref11 0 2k
Rhold_cmp11 cmp11 0 2k
Rhold_wr11 wr11 0 2k
Rhold_em11 em11 vpix 2k
Rhold_sel12 sel12 0 2k
Rhold_pre12 pre12 0 2k
Rhold_ref12 ref12 0 2k
Rhold_cmp12 cmp12 0 2k
Rhold_wr12 wr12 0 2k
Rhold_em12 em12 vpix 2k
Rhold_sel13 sel13 0 2k
Rhold_pre13 pre13 0 2k
Rhold_ref13 ref13 0 2k
Rhold_cmp13 cmp13 0 2k
Rhold_wr13 wr13 0 2k
Rhold_em13 em13 vpix 2k
Rhold_sel14 sel14 0 2k
Rhold_pre14 pre14 0 2k
Rhold_ref14 ref14 0 2k
Rhold_cmp14 cmp14 0 2k
Rhold_wr14 wr14 0 2k
Rhold_em14 em14 vpix 2k
Rhold_sel15 sel15 0 2k
Rhold_pre15 pre15 0 2k
Rhold_ref15 ref15 0 2k
Rhold_cmp15 cmp15 0 2k
Rhold_wr15 wr15 0 2k
Rhold_em15 em15 vpix 2k
