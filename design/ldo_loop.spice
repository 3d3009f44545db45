* ------------------------------------------------------------------------------
* ldo_loop.spice    regulator loop, amplifier, pass device and divider
* ------------------------------------------------------------------------------

.subckt ldo_loop vin gnd en_a en_n vref ibias vout fb_sense fb_amp

xamp  vin gnd en_a en_n fb_amp vref ibias gate vout error_amp
xpass vin gate vout pass_device
xdiv  vout fb_sense gnd fb_divider

.ends ldo_loop
