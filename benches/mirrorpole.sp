CM3 poles of the main and sub paths

* Reference current at code (10, 63)
.param iref=8.8u

* Cascode gate shifts above IN and INS
* They keep every finger at least 0.1 V out of triode at tt, ss and ff.
.param shift_main=0.4 shift_sub=0.28

* Resolve the nA leg currents
.options reltol=1e-5 abstol=1e-15 gmin=1e-15

* Mirror under test, OUT held as an AC ground
xdut in ins out vcn vcns d6 d7 d8 d9 d10 d11 d6b d7b d8b d9b d10b d11b avdd 0 pta_mirror_n
vavdd avdd 0 {vdd}
vout out 0 {vdd/2}

* Feed both references with the same AC, the sub-bank with 13/89 of IN
iin 0 feed dc {iref} ac 1
vfeed feed in 0
fins 0 ins vfeed {13/89}

* Follow each reference with its cascode gate at DC
* The 1 F sense capacitor holds VCN and VCNS at AC ground, as a bias line would.
ecn vcn shmain inmain 0 1
rmain in inmain 1g
cmain inmain 0 1
vshmain shmain 0 {shift_main}
ecns vcns shsub insub 0 1
rsub ins insub 1g
csub insub 0 1
vshsub shsub 0 {shift_sub}

* Leg selects, stepped below
vd6 d6 0 0
vd7 d7 0 0
vd8 d8 0 0
vd9 d9 0 0
vd10 d10 0 0
vd11 d11 0 0

* Drive each complement to AVDD minus its select
ed6b d6b 0 avdd d6 1
ed7b d7b 0 avdd d7 1
ed8b d8b 0 avdd d8 1
ed9b d9b 0 avdd d9 1
ed10b d10b 0 avdd d10 1
ed11b d11b 0 avdd d11 1

.control
set num_threads=1

* Read the supply once
* Keep it as a variable, because every later plot has its own node vector avdd.
op
let supply = v(avdd)
set avdd = "$&supply"

* Sweep word 9, D11 alone
alter vd11 dc = $avdd
ac dec 50 1k 1g
let gain = -i(vout)/i(vfeed)
let phase = 180/pi*cph(gain)
let size = abs(gain)

* Refuse a path that passes no signal
* Its phase is numerical noise and can cross -45 degrees anywhere.
meas ac main_gain find size at=1k
if abs(main_gain*((1 + sqrt(5))/2)^1 - 1) > 0.05
  echo "Error: word 9 passes $&main_gain of IN at 1 kHz, not r^-1"
end

* Find -45 degrees
* A sweep without the crossing leaves main_pole_hz undefined, and the run fails.
meas ac main_pole_hz when phase=-45 fall=1
let pole = main_pole_hz/1e6
echo "main_pole_mhz = $&pole"

* Sweep word 3, D8 alone
alter vd11 dc = 0
alter vd8 dc = $avdd
ac dec 50 1k 1g
let gain = -i(vout)/i(vfeed)
let phase = 180/pi*cph(gain)
let size = abs(gain)

* Refuse a path that passes no signal
meas ac sub_gain find size at=1k
if abs(sub_gain*((1 + sqrt(5))/2)^7 - 1) > 0.05
  echo "Error: word 3 passes $&sub_gain of IN at 1 kHz, not r^-7"
end

* Find -45 degrees
meas ac sub_pole_hz when phase=-45 fall=1
let pole = sub_pole_hz/1e6
echo "sub_pole_mhz = $&pole"
.endc

.end
