* ------------------------------------------------------------------------------
* pass_device.spice    PMOS pass device of the regulator
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Sizing sweep (benches/pass_sweep.sp, 10 um fingers)
* ------------------------------------------------------------------------------

* Drive at ss 85 C, VIN 1.62 V, source-gate 1.45 V, source-drain 0.35 V.
* Leakage at ff 85 C, VIN 1.98 V, gate at VIN, drain at 1.2 V.
*
*   W (um)   L (um)   drive (mA)   leakage (nA)
*   200      0.15      7.99        0.35
*   240      0.15      9.59        0.42
*   280      0.15     11.19        0.49
*   320      0.15     12.79        0.56
*   400      0.15     15.98        0.70
*   280      0.18      9.71        0.045
*   320      0.18     11.10        0.052
*   400      0.18     13.87        0.064
*   400      0.25      9.13        0.0071
*   480      0.25     10.96        0.0084
*   480      0.35      7.43        0.0062

.subckt pass_device vin gate vout

* 320 um at minimum length gives 28% drive margin at ss 85 C with the least
* gate capacitance; leakage is far below its 0.8 uA share at ff 85 C.
xmp vout gate vin vin sky130_fd_pr__pfet_01v8_hvt w=320 l=0.15 nf=32
+ ad=46.4 as=49.3 pd=329.3 ps=349.9

* Wire-load estimates of the gate strap and output bus, returned to vin
* because the block has no ground pin
cw_gate gate vin 15f
cw_vout vout vin 20f

.ends pass_device
