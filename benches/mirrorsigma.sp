CM1 and CM3 word 0 and mid-word gains and the CM2 ratio under mismatch

* Input currents I1 and I2 at code (10, 63)
.param iref=8.8u

* Mid word of each mirror
* It must be the word above 4 with the largest predicted sigma in the bias sheet, which
* tests/python/test_benches.py checks, because a redesign can move the worst leg.
.param cm3_mid_word=5 cm1_mid_word=5
.csparam cm3_mid_word={cm3_mid_word}
.csparam cm1_mid_word={cm1_mid_word}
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
xp in1 in1s in2 outp tin out2 ins vcp vcps vcp2 d6 d7 d8 d9 d10 d11 d6b d7b d8b d9b d10b d11b avdd 0 pta_mirror_p
xn in ins outn vcn vcns tin in1s vcnt d6 d7 d8 d9 d10 d11 d6b d7b d8b d9b d10b d11b avdd 0 pta_mirror_n
vavdd avdd 0 {vdd}
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}

* Sink I1 and I2 as the input pair does
vsense1 in1 sink1 0
i1 sink1 0 dc {iref}
vsense2 in2 sink2 0
i2 sink2 0 dc {iref}

* Read CM2's output on its way into CM3
vout2 out2 in 0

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

* Select word 0, D6 alone
vd6 d6 0 {vdd}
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

* Compare word 0 of each path with r^-10 of its input
op
let r = (1 + sqrt(5))/2
let cm1_gain = i(voutp)/i(vsense1)
let cm3_gain = -i(voutn)/i(vsense2)
let cm1_error = 100*(cm1_gain/r^(-10) - 1)
let cm3_error = 100*(cm3_gain/r^(-10) - 1)
echo "cm1_w0_gain_pct = $&cm1_error"
echo "w0_gain_pct = $&cm3_error"

* Compare CM2's output with its input
let ratio = 100*i(vout2)/i(vsense2)
echo "cm2_ratio_pct = $&ratio"

* Step to CM3's mid word, patterns D11..D6 of Table III
* The selects are altered in the same run, so the sample keeps its mismatch.
compose patterns values 1 2 3 4 7 8 15 16 31 32 63
let pattern = patterns[cm3_mid_word]
foreach bit 6 7 8 9 10 11
  let level = supply*(floor(pattern/2^($bit - 6)) - 2*floor(pattern/2^($bit - 5)))
  alter vd{$bit} dc = $&level
end
op

* Compare CM3's mid word with r^(c-10)
let r = (1 + sqrt(5))/2
let cm3_error = 100*(-i(voutn)/i(vsense2)/r^(cm3_mid_word - 10) - 1)
echo "mid_gain_pct = $&cm3_error"

* Step to CM1's mid word unless it is CM3's
* An operating point of both extracted cells takes several seconds, so a shared word is solved once.
if cm1_mid_word <> cm3_mid_word
  compose patterns values 1 2 3 4 7 8 15 16 31 32 63
  let pattern = patterns[cm1_mid_word]
  foreach bit 6 7 8 9 10 11
    let level = supply*(floor(pattern/2^($bit - 6)) - 2*floor(pattern/2^($bit - 5)))
    alter vd{$bit} dc = $&level
  end
  op
  let r = (1 + sqrt(5))/2
end

* Compare CM1's mid word with r^(c-10)
let cm1_error = 100*(i(voutp)/i(vsense1)/r^(cm1_mid_word - 10) - 1)
echo "cm1_mid_gain_pct = $&cm1_error"
.endc

.end
