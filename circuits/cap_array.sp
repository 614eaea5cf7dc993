* cap_array: input and feedback capacitors of the preamplifier, bottom plates on vx

.subckt cap_array elec vx vout vss

* The bottom plates face vx. Each cap_cmim has a 55 mohm resistor in series with its top plate, and
* on vx, where ota_fb resolves a few femtoamperes, its 18 S leave the operating point without a
* solution in ngspice. In the layout a Metal1 sheet on vss shields vx's bottom plates from the
* substrate, and the extraction gives their capacitance.

* CI, 50 units
XCi1 elec vx cap_cmim w=10u l=10u
XCi2 elec vx cap_cmim w=10u l=10u
XCi3 elec vx cap_cmim w=10u l=10u
XCi4 elec vx cap_cmim w=10u l=10u
XCi5 elec vx cap_cmim w=10u l=10u
XCi6 elec vx cap_cmim w=10u l=10u
XCi7 elec vx cap_cmim w=10u l=10u
XCi8 elec vx cap_cmim w=10u l=10u
XCi9 elec vx cap_cmim w=10u l=10u
XCi10 elec vx cap_cmim w=10u l=10u
XCi11 elec vx cap_cmim w=10u l=10u
XCi12 elec vx cap_cmim w=10u l=10u
XCi13 elec vx cap_cmim w=10u l=10u
XCi14 elec vx cap_cmim w=10u l=10u
XCi15 elec vx cap_cmim w=10u l=10u
XCi16 elec vx cap_cmim w=10u l=10u
XCi17 elec vx cap_cmim w=10u l=10u
XCi18 elec vx cap_cmim w=10u l=10u
XCi19 elec vx cap_cmim w=10u l=10u
XCi20 elec vx cap_cmim w=10u l=10u
XCi21 elec vx cap_cmim w=10u l=10u
XCi22 elec vx cap_cmim w=10u l=10u
XCi23 elec vx cap_cmim w=10u l=10u
XCi24 elec vx cap_cmim w=10u l=10u
XCi25 elec vx cap_cmim w=10u l=10u
XCi26 elec vx cap_cmim w=10u l=10u
XCi27 elec vx cap_cmim w=10u l=10u
XCi28 elec vx cap_cmim w=10u l=10u
XCi29 elec vx cap_cmim w=10u l=10u
XCi30 elec vx cap_cmim w=10u l=10u
XCi31 elec vx cap_cmim w=10u l=10u
XCi32 elec vx cap_cmim w=10u l=10u
XCi33 elec vx cap_cmim w=10u l=10u
XCi34 elec vx cap_cmim w=10u l=10u
XCi35 elec vx cap_cmim w=10u l=10u
XCi36 elec vx cap_cmim w=10u l=10u
XCi37 elec vx cap_cmim w=10u l=10u
XCi38 elec vx cap_cmim w=10u l=10u
XCi39 elec vx cap_cmim w=10u l=10u
XCi40 elec vx cap_cmim w=10u l=10u
XCi41 elec vx cap_cmim w=10u l=10u
XCi42 elec vx cap_cmim w=10u l=10u
XCi43 elec vx cap_cmim w=10u l=10u
XCi44 elec vx cap_cmim w=10u l=10u
XCi45 elec vx cap_cmim w=10u l=10u
XCi46 elec vx cap_cmim w=10u l=10u
XCi47 elec vx cap_cmim w=10u l=10u
XCi48 elec vx cap_cmim w=10u l=10u
XCi49 elec vx cap_cmim w=10u l=10u
XCi50 elec vx cap_cmim w=10u l=10u

* CF, 1 unit
XCf vout vx cap_cmim w=10u l=10u

.ends cap_array
