CM3 word 0 gain under mismatch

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

* Feed the sub-bank from an ideal 13/89 copy of IN, so only CM3 mismatches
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

* Compare word 0 with r^-10 of IN
op
let r = (1 + sqrt(5))/2
let gain = -i(vout)/i(vfeed)
let error = 100*(gain/r^(-10) - 1)
echo "w0_gain_pct = $&error"
.endc

.end
