Fine DAC taps and the replica-fed tail ratio

* Resolve the tap steps of a few mV
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15

* DAC under test, fed 2 uA into IREF
xdac iref vrefm vrefp vtail f0 f1 f2 f3 f4 f5 f0b f1b f2b f3b f4b f5b avdd 0 pta_dac
vavdd avdd 0 {vdd}
iiref avdd iref dc 2u

* Tail fed from V_tail, two fingers as the replicas, its drain held at
* V_tail so that it sees the replicas' V_DS
xtail1 tdrain vtail 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4
xtail2 tdrain vtail 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4
etail dnode 0 vtail 0 1
vtail dnode tdrain 0

* Fine word, stepped below
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 0

* Drive each complement to AVDD minus its select
ef0b f0b 0 avdd f0 1
ef1b f1b 0 avdd f1 1
ef2b f2b 0 avdd f2 1
ef3b f3b 0 avdd f3 1
ef4b f4b 0 avdd f4 1
ef5b f5b 0 avdd f5 1

.control
set num_threads=1

* Read the supply once
op
let supply = v(avdd)
set avdd = "$&supply"

* Step through the 64 codes
let taps = vector(64)
let tail = vector(64)
let minus = vector(64)
let plus = vector(64)
set table = $curplot
set code = 0
while $code < 64
  foreach bit 0 1 2 3 4 5
    let level = $avdd*(floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))
    alter vf{$bit} dc = $&level
  end
  op
  let {$table}.taps[$code] = v(vtail)
  let {$table}.tail[$code] = i(vtail)
  let {$table}.minus[$code] = v(vrefm)
  let {$table}.plus[$code] = v(vrefp)
  let next = $code + 1
  set code = "$&next"
end
echo "64 codes done"

* Taps against equation (16) from the simulated references
setplot $table
let step = 1.01
let vrefm_mean = mean(minus)
let vrefp_mean = mean(plus)
let index = vector(64)
let ideal = vrefm_mean + (1 - step^index)/(1 - step^63)*(vrefp_mean - vrefm_mean)
* Step into each tap, B^(i-1) times the first; ngspice cannot assign a slice
let local = (vrefp_mean - vrefm_mean)*(step - 1)/(step^63 - 1)*step^(index - 1)
let error = 100*abs(taps - ideal)/local
let worst = vecmax(error)
let steps = taps[1,63] - taps[0,62]
let monotonic = vecmin(steps) gt 0
let ratio = tail[63]/tail[0]
let middle = taps[32]
echo "vref_minus_v = $&vrefm_mean"
echo "vref_plus_v = $&vrefp_mean"
echo "tap32_v = $&middle"
echo "tap_error_max_pct = $&worst"
echo "taps_monotonic = $&monotonic"
echo "tail_ratio = $&ratio"
.endc

.end
