# Derate read back from cell arcs

The flow bench reads the derate back from the timer rather than from the SDC, by timing one register-to-register path with the derate and again after unset_timing_derate. With the whole path's arrival, the fast corner read 4.999% early after the sequencer's line-start change, against the 5% that the SDC sets, and the flow_derate row missed.

The path's arrival holds the wire delays of the routed parasitics as well as the cell arcs, and with the derate on, the whole did not scale by exactly 0.95. Where inside the delay calculation the few parts in 10^5 were lost was not traced.

The reading now sums only the cell arcs of the path (consecutive points on one instance), which the derate scales exactly. Both corners read 5.000% late and early on the same routed design (`signoff sim signoff/numpixcolumn.toml flow --corner tt`).
