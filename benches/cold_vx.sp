* cold channel on its supplies, vx at vx_start and the electrode at rest, for a transient with uic
* Every node not named here starts at zero. Each CI unit's cap_cmim has an inner node behind its series
* resistor, which must start at the electrode's voltage too, or the units start discharged.
.ic v(bath)={vref} v(VREF)={vref} v(esrc)={vref+0.1} v(xel.ce)={vref+0.1}
.ic v(elec_e)={vref+0.1} v(ELEC)={vref+0.1} v(xch.xpre.vx)={vx_start}
.ic v(xch.xpre.xcap.xci1.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci2.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci3.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci4.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci5.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci6.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci7.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci8.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci9.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci10.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci11.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci12.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci13.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci14.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci15.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci16.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci17.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci18.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci19.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci20.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci21.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci22.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci23.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci24.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci25.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci26.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci27.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci28.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci29.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci30.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci31.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci32.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci33.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci34.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci35.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci36.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci37.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci38.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci39.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci40.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci41.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci42.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci43.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci44.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci45.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci46.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci47.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci48.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci49.1)={vref+0.1}
.ic v(xch.xpre.xcap.xci50.1)={vref+0.1}
