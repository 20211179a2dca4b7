CM3 word gains against Table III

* Reference current at code (10, 63)
.param iref=8.8u

* Cascode gate shifts above IN and INS
* They keep every finger at least 0.1 V out of triode at tt, ss and ff.
.param shift_main=0.4 shift_sub=0.28

* Resolve the nA leg currents
.options reltol=1e-5 abstol=1e-15 gmin=1e-15

* Mirror under test
xdut in ins out vcn vcns d6 d7 d8 d9 d10 d11 d6b d7b d8b d9b d10b d11b avdd 0 pta_mirror_n
vavdd avdd 0 {vdd}
vout out 0 {vdd/2}

* Feed the sub-bank with 13/89 of IN, as the CM2 feed leg does
iin 0 feed dc {iref}
vfeed feed in 0
fins 0 ins vfeed {13/89}

* Follow each reference with its cascode gate at DC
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

* Step through the words of Table III, patterns D11..D6
* Each op opens a new plot, so the currents are kept in the first one.
let current = vector(11)
set table = $curplot
set word = 0
foreach pattern 1 2 3 4 7 8 15 16 31 32 63
  foreach bit 6 7 8 9 10 11
    let level = $avdd*(floor($pattern/2^($bit - 6)) - 2*floor($pattern/2^($bit - 5)))
    alter vd{$bit} dc = $&level
  end
  op
  let {$table}.current[$word] = -i(vout)
  let next = $word + 1
  set word = "$&next"
end

* Compare each word with word 10
setplot $table
let r = (1 + sqrt(5))/2
let error = 100*((current/current[10])/r^(vector(11) - 10) - 1)
foreach word 0 1 2 3 4 5 6 7 8 9
  let value = error[$word]
  echo "w{$word}_error_pct = $&value"
end
let worst = vecmax(abs(error[0,9]))
echo "gain_error_max_pct = $&worst"
.endc

.end
