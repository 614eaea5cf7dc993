* cold channel on its supplies, vx at vx_start and the electrode at rest, for a transient with uic
* Every node not named here starts at zero. benches/settle.py adds the inner node of each CI unit's
* cap_cmim, behind its series resistor, at the electrode's voltage, so that the units start charged.
.ic v(bath)={vref} v(VREF)={vref} v(esrc)={vref+0.1} v(xel.ce)={vref+0.1}
.ic v(elec_e)={vref+0.1} v(ELEC)={vref+0.1} v(xch.xpre.vx)={vx_start}
