* electrode model: spreading resistance and double-layer capacitance
.subckt electrode elec bath
Rs elec ce 10k
Ce ce bath 3n
* only defines the operating point, 3 s against the pulse's microseconds
Rleak ce bath 1g
.ends electrode
