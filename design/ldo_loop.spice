* ------------------------------------------------------------------------------
* ldo_loop.spice    regulator loop, amplifier, shunt, pass device and divider
* ------------------------------------------------------------------------------

.subckt ldo_loop vin gnd en_a en_n vref ibias vout fb_sense fb_amp

xamp   vin gnd en_a en_n fb_amp vref ibias gate error_amp
xshunt vin gnd en_a en_n fb_amp vref ibias vout vout_shunt
xpass  vin gate vout pass_device
xdiv   vout fb_sense gnd fb_divider

.ends ldo_loop
