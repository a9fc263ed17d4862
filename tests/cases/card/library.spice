* Small model library in the kit's layout, for the card reader's tests. Not a model of any device.
.lib mm
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.include parameters.spice
.include models.spice
.endl mm

.lib nomm
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include parameters.spice
.include models.spice
.endl nomm
