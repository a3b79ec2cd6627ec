BEARF hold SNM butterfly

.option num_threads=1

* cell in retention
xcell wl bl blb rwl rbl vdda vdd 0 bearf_cell

* supplies
vvdda vdda 0 dc {vret}
vvdd vdd 0 dc {vdd}

* idle word lines and precharged bit lines
vwl wl 0 dc 0
vrwl rwl 0 dc 0
vbl bl 0 dc {vdd}
vblb blb 0 dc {vdd}
vrbl rbl 0 dc {vdd}

* forcing paths on q and qb
* A path is opened by raising its resistor to 1e15 ohm, which passes under 2 fA, so
* both sweeps run on one netlist and keep the same mismatch sample.
rfq xcell.q forceq 1e-3
vfq forceq 0 dc 0
rfqb xcell.qb forceqb 1e15
vfqb forceqb 0 dc 0

.csparam vret_sweep={vret}

.control
* Sweep q and record qb
dc vfq 0 $&vret_sweep 1m
wrdata snm_q.dat v(xcell.qb)

* Swap the forcing paths
alter rfq 1e15
alter rfqb 1e-3

* Sweep qb and record q
dc vfqb 0 $&vret_sweep 1m
wrdata snm_qb.dat v(xcell.q)
.endc

.end
