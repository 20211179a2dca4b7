Level shifter switched through the coarse decoder at DVDD levels

* Word stepped 4 to 5 and back: D9 alone toggles
vw0 w0 0 pulse(0 {dvdd} 10n 0.2n 0.2n 25n 100n)
vw1 w1 0 0
vw2 w2 0 {dvdd}
vw3 w3 0 0
xdecoder w0 w1 w2 w3 d6 d7 d8 d9 d10 d11 dvdd 0 coarse_decoder

* Shifter under test, each output loaded with twice the gates of F0
xshift d9 out outb avdd dvdd 0 pta_levelshift
cout out 0 100f
coutb outb 0 100f
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

.control
set num_threads=1
tran 10p 60n 0 50p

* Thresholds from the supplies
let half_in = v(dvdd)[0]/2
let half_out = v(avdd)[0]/2
let high = 0.9*v(avdd)[0]
let low = 0.1*v(avdd)[0]

* Both edges of both outputs from D9 at half DVDD
meas tran out_rise trig v(d9) val=$&half_in rise=1 targ v(out) val=$&half_out rise=1
meas tran out_fall trig v(d9) val=$&half_in fall=1 targ v(out) val=$&half_out fall=1
meas tran outb_fall trig v(d9) val=$&half_in rise=1 targ v(outb) val=$&half_out fall=1
meas tran outb_rise trig v(d9) val=$&half_in fall=1 targ v(outb) val=$&half_out rise=1
let slowest = max(max(out_rise, out_fall), max(outb_fall, outb_rise))
let delay = slowest*1e9
echo "delay_ns = $&delay"

* Settled levels with D9 high and low
meas tran out_high find v(out) at=33n
meas tran outb_low find v(outb) at=33n
meas tran out_low find v(out) at=58n
meas tran outb_high find v(outb) at=58n
let reached = (out_high gt high) and (outb_high gt high) and (out_low lt low) and (outb_low lt low)
echo "switches = $&reached"

* Supply currents once settled in each state
meas tran avdd_high avg i(vavdd) from=28n to=33n
meas tran avdd_low avg i(vavdd) from=53n to=58n
meas tran dvdd_high avg i(vdvdd) from=28n to=33n
meas tran dvdd_low avg i(vdvdd) from=53n to=58n
let worst = max(max(abs(avdd_high), abs(avdd_low)), max(abs(dvdd_high), abs(dvdd_low)))
let static = worst*1e9
echo "static_na = $&static"
.endc

.end
