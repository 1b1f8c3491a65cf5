.include array_fixture.spice
.include bias_fixture.spice
.include trim_typical.spice
Ridle_buf ibuf vpix 1k
Ridle_dac idac vpix 1k
.include rows_held.spice
.include data_load.spice
.include data_table.spice

* VREF AND DATA
Vvref vref_source 0 1.6
Rvref vref_source vref 1k
Vdata data_source 0 pwl(0 {vmid} 8.7u {vmid} 8.72u {vblack} 16.4u {vblack} 16.42u 2.3 24.1u 2.3 24.12u {vblack}) r=8.7u
Rdata data_source data_near 1k
Xline data_near data 0 data_load

* ROW 0
Vsel0 sel0_source 0 pwl(0 0 1.2u 0 1.21u {vdd} 8.1u {vdd} 8.11u 0)
Vpre0 pre0_source 0 pwl(0 0 1.2u 0 1.21u {vdd} 1.7u {vdd} 1.71u 0)
Vref0 ref0_source 0 pwl(0 0 1.2u 0 1.21u {vdd} 5.8u {vdd} 5.81u 0)
Vcmp0 cmp0_source 0 pwl(0 0 1.8u 0 1.81u {vdd} 5.8u {vdd} 5.81u 0)
Vwr0 wr0_source 0 pwl(0 0 6u 0 6.01u {vdd} 8u {vdd} 8.01u 0)
Vem0 em0_source 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 8.3u 0 8.31u {vdd})
Rsel0 sel0_source sel0 2k
Rpre0 pre0_source pre0 2k
Rref0 ref0_source ref0 2k
Rcmp0 cmp0_source cmp0 2k
Rwr0 wr0_source wr0 2k
Rem0 em0_source em0 2k

.control
set num_threads=1
* A failed operating point falls back to a transient one, run long enough for VINT to settle
optran 1 1 1 100n 200u 0
save i(vlight0)
tran 20n 8.32m 0 1u
meas tran start avg i(vlight0) from=20u to=40u
meas tran end avg i(vlight0) from=8.30m to=8.32m
let midgray_pct = 100 * abs(start - end) / abs(start)
let start_na = abs(start) * 1e9
print midgray_pct start_na
set wr_vecnames
wrdata droop_waves i(vlight0)
.endc
