* ------------------------------------------------------------------------------
* prompt_rail.spice    capless LDO macro, top level
* ------------------------------------------------------------------------------

.subckt prompt_rail vin en trim0 trim1 trim2 trim3 trim4 vout gnd

* Pull-down on en
* An open en must keep the macro off. Ten res_high_po units of 0.35 x 100 um
* in series (about 1 Mohm) take at most 2.3 uA from the en driver (ff, low
* resistors, -20 C, 1.98 V) and still sink 82 nA at en = 0.1 V (85 C, high
* resistors). A resistor and not a long nfet with its gate at vin, because
* such a stack stays off below its threshold while the cells' input
* capacitance lifts en with vin, and its channel charge then pushes en higher
* (0.87 V at vin = 0.83 V, tt, -20 C). trim has none, because rail_ctrl gates
* every sel with en, and a pull-down there would draw about 2 uA from the trim
* driver for each high bit while the macro is off.
xr_en_pd0 en      en_pd1  gnd sky130_fd_pr__res_high_po w=0.35 l=100
xr_en_pd1 en_pd1  en_pd2  gnd sky130_fd_pr__res_high_po w=0.35 l=100
xr_en_pd2 en_pd2  en_pd3  gnd sky130_fd_pr__res_high_po w=0.35 l=100
xr_en_pd3 en_pd3  en_pd4  gnd sky130_fd_pr__res_high_po w=0.35 l=100
xr_en_pd4 en_pd4  en_pd5  gnd sky130_fd_pr__res_high_po w=0.35 l=100
xr_en_pd5 en_pd5  en_pd6  gnd sky130_fd_pr__res_high_po w=0.35 l=100
xr_en_pd6 en_pd6  en_pd7  gnd sky130_fd_pr__res_high_po w=0.35 l=100
xr_en_pd7 en_pd7  en_pd8  gnd sky130_fd_pr__res_high_po w=0.35 l=100
xr_en_pd8 en_pd8  en_pd9  gnd sky130_fd_pr__res_high_po w=0.35 l=100
xr_en_pd9 en_pd9  gnd     gnd sky130_fd_pr__res_high_po w=0.35 l=100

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
