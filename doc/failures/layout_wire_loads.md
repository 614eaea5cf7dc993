# Estimated wire loads block LVS of the drawn core

## What was seen

`signoff run signoff/preamp.toml --only drc,lvs` passed DRC and failed LVS with "the schematic holds
ideal elements, which can't be drawn: Xfb/xwire_gate, Xfb/xwire_sink, ..." and four more.

## Cause

The schematics of the core still carry the cparasitic wire loads that stood in for the layout
(XCw_vx, XCw_vout and XCw_elec in preamp.sp, XCbot_vx in cap_array.sp, the xwire_* lines in
ota_fb.sp). signoff counts cparasitic as an ideal capacitor, and no layout can match one.

## Fix

Not applied yet, because the schematics belong to the lead and to the ota_fb designer. With those
nine lines deleted from copies of the four files, the same GDS matches (netgen: circuits match
uniquely). The extraction then supplies the wire capacitance, as it should for a drawn block.
