* cap_array: CI of 50 units and CF of 1 unit of cap_cmim, top plates on vx

.subckt cap_array elec vx vout vss

* CI, 50 units
XCi1 vx elec cap_cmim w=10u l=10u
XCi2 vx elec cap_cmim w=10u l=10u
XCi3 vx elec cap_cmim w=10u l=10u
XCi4 vx elec cap_cmim w=10u l=10u
XCi5 vx elec cap_cmim w=10u l=10u
XCi6 vx elec cap_cmim w=10u l=10u
XCi7 vx elec cap_cmim w=10u l=10u
XCi8 vx elec cap_cmim w=10u l=10u
XCi9 vx elec cap_cmim w=10u l=10u
XCi10 vx elec cap_cmim w=10u l=10u
XCi11 vx elec cap_cmim w=10u l=10u
XCi12 vx elec cap_cmim w=10u l=10u
XCi13 vx elec cap_cmim w=10u l=10u
XCi14 vx elec cap_cmim w=10u l=10u
XCi15 vx elec cap_cmim w=10u l=10u
XCi16 vx elec cap_cmim w=10u l=10u
XCi17 vx elec cap_cmim w=10u l=10u
XCi18 vx elec cap_cmim w=10u l=10u
XCi19 vx elec cap_cmim w=10u l=10u
XCi20 vx elec cap_cmim w=10u l=10u
XCi21 vx elec cap_cmim w=10u l=10u
XCi22 vx elec cap_cmim w=10u l=10u
XCi23 vx elec cap_cmim w=10u l=10u
XCi24 vx elec cap_cmim w=10u l=10u
XCi25 vx elec cap_cmim w=10u l=10u
XCi26 vx elec cap_cmim w=10u l=10u
XCi27 vx elec cap_cmim w=10u l=10u
XCi28 vx elec cap_cmim w=10u l=10u
XCi29 vx elec cap_cmim w=10u l=10u
XCi30 vx elec cap_cmim w=10u l=10u
XCi31 vx elec cap_cmim w=10u l=10u
XCi32 vx elec cap_cmim w=10u l=10u
XCi33 vx elec cap_cmim w=10u l=10u
XCi34 vx elec cap_cmim w=10u l=10u
XCi35 vx elec cap_cmim w=10u l=10u
XCi36 vx elec cap_cmim w=10u l=10u
XCi37 vx elec cap_cmim w=10u l=10u
XCi38 vx elec cap_cmim w=10u l=10u
XCi39 vx elec cap_cmim w=10u l=10u
XCi40 vx elec cap_cmim w=10u l=10u
XCi41 vx elec cap_cmim w=10u l=10u
XCi42 vx elec cap_cmim w=10u l=10u
XCi43 vx elec cap_cmim w=10u l=10u
XCi44 vx elec cap_cmim w=10u l=10u
XCi45 vx elec cap_cmim w=10u l=10u
XCi46 vx elec cap_cmim w=10u l=10u
XCi47 vx elec cap_cmim w=10u l=10u
XCi48 vx elec cap_cmim w=10u l=10u
XCi49 vx elec cap_cmim w=10u l=10u
XCi50 vx elec cap_cmim w=10u l=10u

* CF, 1 unit
XCf1 vx vout cap_cmim w=10u l=10u

* bottom plates to substrate, 3 fF a unit
XCbot_elec elec vss cparasitic c=150f
XCbot_vout vout vss cparasitic c=3f

.ends cap_array
