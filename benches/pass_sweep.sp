pass_sweep: pfet_01v8_hvt drive and leakage against width and length
* ------------------------------------------------------------------------------
* pass_sweep.sp    pass device drive and leakage sweep
* ------------------------------------------------------------------------------

* Run at ss -20 C (1.62 V) for drive and ff 85 C (1.98 V) for leakage. Both
* figures print at either corner; each is read at its own one.

.param wp  = 240
.param lp  = 0.15
.param nfp = 24

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

vsrc   src    0  {vdd}
vgon   gon    0  {vdd - 1.45}
vdon   don    0  {vdd - 0.35}
vgoff  goff   0  {vdd}
vdoff  doff   0  1.2

* ------------------------------------------------------------------------------
* Devices
* ------------------------------------------------------------------------------

* 10 um fingers, drain and source strips 0.29 um wide, shared between fingers
xon   don  gon  src src sky130_fd_pr__pfet_01v8_hvt w={wp} l={lp} nf={nfp}
+ ad={0.29*wp/2} as={0.29*wp/2} pd={wp + 0.58*nfp/2} ps={wp + 0.58*nfp/2}
xoff  doff goff src src sky130_fd_pr__pfet_01v8_hvt w={wp} l={lp} nf={nfp}
+ ad={0.29*wp/2} as={0.29*wp/2} pd={wp + 0.58*nfp/2} ps={wp + 0.58*nfp/2}

.control
set num_threads=1
save i(vdon) i(vdoff)
let failures = 0

* lengths in units of 10 nm so that they can name the figures
foreach lcode 15 18 25 35
  foreach wval 200 240 280 320 360 400 480
    let nfval = $wval / 10
    let lval  = $lcode / 100
    alterparam lp = $&lval
    alterparam wp = $wval
    alterparam nfp = $&nfval
    reset
    tran 1n 50n
    let last = length(time) - 1
    let drive_ma = i(vdon)[last] * 1e3
    let leak_ua  = i(vdoff)[last] * 1e6
    if length(time) < 2
      let failures = failures + 1
    end
    echo "drive_w{$wval}_l{$lcode}_ma = $&drive_ma"
    echo "leak_w{$wval}_l{$lcode}_ua = $&leak_ua"
    destroy all
  end
end

if failures > 0
  echo "pass_sweep: a transient failed"
  quit 1
end
.endc
.end
