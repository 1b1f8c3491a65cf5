* TRIM AT THE TT CODE
* Code 15, which the codes bench's trim picked at tt when the VREF window moved. With the
* gamma reference on a PNP of its own it picks 14, one step away. Benches at other corners run
* untrimmed at this code, as a part trimmed at one temperature and process would.
Vtrim3 trim3_source 0 {vlogic}
Rtrim3 trim3_source trim3 1k
Vtrim2 trim2_source 0 {vlogic}
Rtrim2 trim2_source trim2 1k
Vtrim1 trim1_source 0 {vlogic}
Rtrim1 trim1_source trim1 1k
Vtrim0 trim0_source 0 {vlogic}
Rtrim0 trim0_source trim0 1k
Rtrim4 trim4 0 1k
