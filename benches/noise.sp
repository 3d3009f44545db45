* noise.sp    output noise of the whole regulator at 1 mA, code 16

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
.include design/prompt_rail.spice
.include design/ldo_loop.spice
.include benches/lib/domain_load.spice

xdut vin en trim0 trim1 trim2 trim3 trim4 vout 0 prompt_rail
xload vout 0 domain_load
rdomain vout 0 1.2k

* ------------------------------------------------------------------------------
* Supply, pins from their own quiet source, code 16
* ------------------------------------------------------------------------------
vsupply vin      0 dc {vdd} ac 1
vpins   hi_drive 0 {vdd}
ren     hi_drive en    1k
rtrim0  0        trim0 1k
rtrim1  0        trim1 1k
rtrim2  0        trim2 1k
rtrim3  0        trim3 1k
rtrim4  hi_drive trim4 1k

.control
set num_threads=1
op
let vout_dc = v(vout)
if vout_dc < 1.1 or vout_dc > 1.3
  echo "error: operating point not regulating, vout $&vout_dc"
  quit 1
end
echo "vout_v = $&vout_dc"

* ------------------------------------------------------------------------------
* Low band, 10 Hz to 100 kHz
* ------------------------------------------------------------------------------
noise v(vout) vsupply dec 20 10 100k 1
print all > noise_100k.txt
let noise_100k_uv = onoise_total*1e6
let divider_uv = onoise_total_r.xdut.xloop.xdiv.xrtop.rbody*1e6

* The kit's poly resistors make noise only in its combined models, so a
* silent divider means the models under the bench have changed.
if divider_uv <= 0
  echo "error: poly resistors make no noise"
  quit 1
end
echo "noise_100k_uv = $&noise_100k_uv"
echo "divider_100k_uv = $&divider_uv"

* ------------------------------------------------------------------------------
* Full band, 10 Hz to 10 MHz
* ------------------------------------------------------------------------------
noise v(vout) vsupply dec 20 10 10meg 1
print all > noise_10m.txt
let noise_10m_uv = onoise_total*1e6
echo "noise_10m_uv = $&noise_10m_uv"
.endc

.end
