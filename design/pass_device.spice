* ------------------------------------------------------------------------------
* pass_device.spice    PMOS pass device of the regulator
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Sizing sweep (benches/pass_sweep.sp, 10 um fingers)
* ------------------------------------------------------------------------------

* Drive at VIN 1.62 V, source-gate 1.45 V, source-drain 0.35 V, at ss -20 C,
* the worst corner (in the whole circuit at ss, -20 C, 1.62 V and 10 mA the
* 320 um device left its gate at 0.17 V), and at ss 85 C for comparison.
* Leakage at ff 85 C, VIN 1.98 V, gate at VIN, drain at 1.2 V. L = 0.18 to
* 0.35 um gives 10 to 66% less drive at the same width.
*
*   W (um)   L (um)   drive ss -20 C (mA)   drive ss 85 C (mA)   leakage (nA)
*   200      0.15      5.88                  7.99                0.35
*   240      0.15      7.05                  9.59                0.42
*   280      0.15      8.23                 11.19                0.49
*   320      0.15      9.40                 12.79                0.56
*   360      0.15     10.58                 14.38                0.63
*   400      0.15     11.75                 15.98                0.70
*   480      0.15     14.10                 19.18                0.84

* The same sweep with the standard and low-Vt PMOS (copies of the bench with
* the device name changed), drive at ss -20 C and leakage at ff 85 C:
*
*   device          W (um)   L (um)   drive (mA)   leakage (uA)
*   pfet_01v8       240      0.15     10.69         0.65
*   pfet_01v8       360      0.18     13.00         0.009
*   pfet_01v8_lvt   200      0.35     10.42        18.3
*   pfet_01v8_lvt   360      0.50     13.19         2.82

.subckt pass_device vin gate vout

* 360 um at minimum length gives 6% drive margin at ss -20 C. 400 um would
* give 18% but its gate capacitance takes pm_heavy to 50 deg at tt, -20 C.
* Leakage is far below its 0.8 uA share at ff 85 C. A standard-Vt device of
* 240 um has a third less gate but uses most of that share, and the gate
* charge is a small part of a load step next to Cc's, so hvt is kept.
xmp vout gate vin vin sky130_fd_pr__pfet_01v8_hvt w=360 l=0.15 nf=36
+ ad=52.2 as=55.1 pd=370.44 ps=391.02

* Wire-load estimates of the gate strap and output bus, returned to vin
* because the block has no ground pin
cw_gate gate vin 15f
cw_vout vout vin 20f

.ends pass_device
