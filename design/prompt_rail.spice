* ------------------------------------------------------------------------------
* prompt_rail.spice    capless LDO macro, top level
* ------------------------------------------------------------------------------

.subckt prompt_rail vin en trim0 trim1 trim2 trim3 trim4 vout gnd

* Control logic, supplied from vin
xctrl en trim0 trim1 trim2 trim3 trim4 en_a en_n
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ vin gnd rail_ctrl

* Reference, A1 loop closed here
xbgr vin gnd en_a en_n bgr_gate bgr_gate i_out r3_top ibias bgr_core

* Level-trim tap ladder
xtrim i_out r3_top
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ vref gnd vin vref_trim

* Regulator loop, feedback closed here
xloop vin gnd en_a en_n vref ibias vout fb fb ldo_loop

* Wire-load estimates of the routes between blocks
cw_vref  vref  gnd 30f
cw_ibias ibias gnd 30f
cw_en_a  en_a  gnd 40f
cw_en_n  en_n  gnd 40f
cw_fb    fb    gnd 20f

.ends prompt_rail
