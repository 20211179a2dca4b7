CM1 and CM3 word gains against Table III at both fine ends

* Input currents I1 and I2 at codes (10, 63) and (10, 0)
* iref is the bias sheet's I1 at f = 63 (design input_current), and iref_f0 is I1 over the
* sheet's fine.k of 3.8102, because the tail current falls by the DAC's tail ratio K.
.param iref=8.8u
.param iref_f0=2.3096u
.csparam iref_f63={iref}
.csparam iref_f0={iref_f0}
.csparam supply={vdd}

* Cascode gate shifts from each diode
* They are the design file's cascode_shift, whose headroom table in the bias sheet keeps every
* mirror and cascode finger at least 0.1 V out of triode at every corner and crossing.
.param shift_cm3_main=0.3 shift_cm3_sub=0.24 shift_turnaround=0.6
.param shift_cm1_main=0.65 shift_cm1_sub=0.55 shift_cm2=0.65

* Resolve the nA leg currents
.options reltol=1e-5 abstol=1e-15 gmin=1e-15

* Mirrors under test
* Each cell keeps its own OUT, so CM1 and CM3 are read apart.
* FEED1, TOUT, OUT2 and FEED2 join TIN, IN1S, IN and INS as in the PTA.
xp in1 in1s in2 outp tin in ins vcp vcps vcp2 d6 d7 d8 d9 d10 d11 d6b d7b d8b d9b d10b d11b avdd 0 pta_mirror_p
xn in ins outn vcn vcns tin in1s vcnt d6 d7 d8 d9 d10 d11 d6b d7b d8b d9b d10b d11b avdd 0 pta_mirror_n
vavdd avdd 0 {vdd}
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}

* Sink I1 and I2 as the input pair does
i1 in1 0 dc {iref}
i2 in2 0 dc {iref}

* Follow each NMOS reference with its cascode gate at DC
ecn vcn shiftvcn sensein 0 1
rsensein in sensein 1g
csensein sensein 0 1
vshiftvcn shiftvcn 0 {shift_cm3_main}
ecns vcns shiftvcns senseins 0 1
rsenseins ins senseins 1g
csenseins senseins 0 1
vshiftvcns shiftvcns 0 {shift_cm3_sub}
ecnt vcnt shiftvcnt sensetin 0 1
rsensetin tin sensetin 1g
csensetin sensetin 0 1
vshiftvcnt shiftvcnt 0 {shift_turnaround}

* Follow each PMOS reference with its cascode gate below it
ecp vcp shiftvcp sensein1 0 1
rsensein1 in1 sensein1 1g
csensein1 sensein1 0 1
vshiftvcp 0 shiftvcp {shift_cm1_main}
ecps vcps shiftvcps sensein1s 0 1
rsensein1s in1s sensein1s 1g
csensein1s sensein1s 0 1
vshiftvcps 0 shiftvcps {shift_cm1_sub}
ecp2 vcp2 shiftvcp2 sensein2 0 1
rsensein2 in2 sensein2 1g
csensein2 sensein2 0 1
vshiftvcp2 0 shiftvcp2 {shift_cm2}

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

* Step through the words of Table III at each fine end, patterns D11..D6
* Each op opens a new plot, so the currents are kept in the first one.
let cm1 = vector(22)
let cm3 = vector(22)
set table = $curplot
set point = 0
foreach end 63 0

  * Set I1 and I2 to the fine end
  let current = iref_f63
  if $end = 0
    let current = iref_f0
  end
  alter i1 dc = $&current
  alter i2 dc = $&current

  foreach pattern 1 2 3 4 7 8 15 16 31 32 63
    foreach bit 6 7 8 9 10 11
      let level = supply*(floor($pattern/2^($bit - 6)) - 2*floor($pattern/2^($bit - 5)))
      alter vd{$bit} dc = $&level
    end
    op
    let {$table}.cm1[$point] = i(voutp)
    let {$table}.cm3[$point] = -i(voutn)
    echo "point $point done, f = $end"
    let next = $point + 1
    set point = "$&next"
  end
end

* Compare each word with word 10 at the same fine end
setplot $table
let r = (1 + sqrt(5))/2
let target = r^(vector(11) - 10)
let cm1_error = 100*((cm1[0,10]/cm1[10])/target - 1)
let cm3_error = 100*((cm3[0,10]/cm3[10])/target - 1)
let cm1_error_f0 = 100*((cm1[11,21]/cm1[21])/target - 1)
let cm3_error_f0 = 100*((cm3[11,21]/cm3[21])/target - 1)
foreach word 0 1 2 3 4 5 6 7 8 9
  let value = cm1_error[$word]
  echo "cm1_w{$word}_error_pct = $&value"
  let value = cm3_error[$word]
  echo "cm3_w{$word}_error_pct = $&value"
  let value = cm1_error_f0[$word]
  echo "cm1_w{$word}_f0_error_pct = $&value"
  let value = cm3_error_f0[$word]
  echo "cm3_w{$word}_f0_error_pct = $&value"
end

* Take the largest error at each fine end, then over both
let worst_f63 = vecmax(abs(cm1_error[0,9]))
if vecmax(abs(cm3_error[0,9])) > worst_f63
  let worst_f63 = vecmax(abs(cm3_error[0,9]))
end
let worst_f0 = vecmax(abs(cm1_error_f0[0,9]))
if vecmax(abs(cm3_error_f0[0,9])) > worst_f0
  let worst_f0 = vecmax(abs(cm3_error_f0[0,9]))
end
let worst = worst_f63
if worst_f0 > worst
  let worst = worst_f0
end
echo "gain_error_f63_pct = $&worst_f63"
echo "gain_error_f0_pct = $&worst_f0"
echo "gain_error_max_pct = $&worst"
.endc

.end
