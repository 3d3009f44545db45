* ------------------------------------------------------------------------------
* fb_divider.spice    feedback divider, gain 1.5
* ------------------------------------------------------------------------------

.subckt fb_divider vout fb gnd

* One 16 kohm res_high_po unit on top and two below keep the ratio exact
* over process and temperature; the 25 uA is also the minimum load.
xrtop  vout fb     gnd sky130_fd_pr__res_high_po w=1 l=48
xrbot1 fb   mid    gnd sky130_fd_pr__res_high_po w=1 l=48
xrbot2 mid  gnd    gnd sky130_fd_pr__res_high_po w=1 l=48

.ends fb_divider
