Regulator loop gain by double injection
* ------------------------------------------------------------------------------
* loop.sp    regulator and shunt loop gain at 0.1 mA, 10 mA and no load
* ------------------------------------------------------------------------------

.include design/bgr_core.spice
.include design/vref_trim.spice
.include design/error_amp.spice
.include design/pass_device.spice
.include design/fb_divider.spice
.include design/ldo_loop.spice
.include benches/lib/domain_load.spice
.include benches/lib/code16.spice

.param vac = 1
.param iac = 0

* ------------------------------------------------------------------------------
* Reference and trim tap, code 16
* ------------------------------------------------------------------------------

xbgr vin 0 en_a en_n bgr_gate bgr_gate i_out r3_top ibias bgr_core
xtrim i_out r3_top vref vin vref_trim16

* ------------------------------------------------------------------------------
* Loop, broken between fb_sense and fb_amp
* ------------------------------------------------------------------------------

xloop vin 0 en_a en_n vref ibias vout fb_d fb_l ldo_loop

vinj fb_l fb_d dc 0 ac {vac}
iinj 0    fb_d dc 0 ac {iac}

* Wire-load estimates of the routes between blocks
cw_vref  vref  0 30f
cw_ibias ibias 0 30f
cw_fb    fb_d  0 20f

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------

xdomain vout 0 domain_load
rload   vout 0 12k

* Test capacitor on the gate of the reference-side input, raised only in the
* gate case so that no margin rests on how lightly that gate is loaded
cgate   xloop.xamp.ing 0 1f

* Current into the undershoot comparator's output, raised only in the engaged
* case. 0.3 uA is about half of what it gives with the pair fully steered, so
* the driver carries its step-time currents at a settled operating point.
iengage 0 xloop.xamp.un dc 0

* Current forced into VOUT at no load, raised only in the shunt case. The pass
* device is then off and the shunt carries 1 mA in its own loop, whose input
* is fb_amp as well.
iforce  0 vout dc 0

* ------------------------------------------------------------------------------
* Supply, enable and code
* ------------------------------------------------------------------------------

vsupply vin 0 {vdd}
ren_a vin  en_a 1k
ren_n en_n 0    1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fb_d) v(fb_l) i(vinj) v(vout) v(vref)

* The reference is read once, at the deck's own load, before the cases: each
* AC analysis below makes its own operating point, so an operating point for
* each case would only be a third one. A reference outside its range gives
* margins of some other circuit. The failure count is made first, in the
* constant plot, so that every later plot sees it.
let failures = 0
op
let vref_dc = v(vref)
set vref_text = "$&vref_dc"
if vref_dc < 0.7 or vref_dc > 0.9
  echo "error: vref $&vref_dc V is outside its range"
  quit 1
end

* Domain resistor 1.2 V / I_load; 1e15 ohm stands for no load. The gate case
* is the heavy load with the gate held by 100 pF, the engaged case the heavy
* load with the undershoot comparator engaged, and the shunt case no load with
* 1 mA forced into VOUT.
foreach index 1 2 3 4 5 6
  set case = heavy
  set rdomain = 120
  set cgate = 1f
  set iengage = 0
  set iforce = 0
  if $index = 1
    set case = light
    set rdomain = 12e3
  end
  if $index = 3
    set case = noload
    set rdomain = 1e15
  end
  if $index = 4
    set case = gate
    set cgate = 100p
  end
  if $index = 5
    set case = engaged
    set iengage = 0.3u
  end
  if $index = 6
    set case = shunt
    set rdomain = 1e15
    set iforce = 1m
  end
  alter rload = $rdomain
  alter cgate = $cgate
  alter iengage dc = $iengage
  alter iforce dc = $iforce

  * voltage injection
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 10 1g
  set voltplot = $curplot

  * current injection
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 10 1g
  let vd = {$voltplot}.v(fb_d)
  let vl = {$voltplot}.v(fb_l)
  let iv = i(vinj)
  if length(vd) < 161 or length(iv) < 161
    let failures = failures + 1
  end
  wrdata {$case}.loop vd vl iv
end
echo "vref_v = $vref_text"

if failures > 0
  echo "error: an AC analysis failed"
  quit 1
end
.endc
.end
