* Mirror pair around an ideal input pair

* Solve with KLU, tight tolerances for nA leg currents
.options klu reltol=1e-5 abstol=1e-15 gmin=1e-15

* Input current at fine code 63
.param i0=8.8u

* Cascode gate shifts from each diode, the design file's cascode_shift as in benches/mirrorgain.sp
.param shift_cm3_main=0.3 shift_cm3_sub=0.24 shift_turnaround=0.6
.param shift_cm1_main=0.65 shift_cm1_sub=0.55 shift_cm2=0.65

* Both cells, wired as in the PTA
xp in1 in1s in2 out tin in ins vcp vcps vcp2 d6 d7 d8 d9 d10 d11 d6b d7b d8b d9b d10b d11b avdd 0 pta_mirror_p
xn in ins out vcn vcns tin in1s vcnt d6 d7 d8 d9 d10 d11 d6b d7b d8b d9b d10b d11b avdd 0 pta_mirror_n
vavdd avdd 0 {avdd}

* Ideal input pair, I0 plus and minus half of gmd (V(INP) - V(INN))
i1 in1 0 {i0}
i2 in2 0 {i0}
g1 in1 0 inp inn {gmd/2}
g2 in2 0 inn inp {gmd/2}
vinp inp 0 {avdd/2}

* Unity feedback, broken for AC by a series injection from OUT to INN
vinject inn out dc 0 ac 1
cload out 0 {cload}

* Start the loop's operating point with OUT at AVDD/2
* Without it the op of the extracted cells at tt, word 5, fell back to a pseudo-transient
* that stopped with OUT at 1.82 V, far from the loop's balance.
.nodeset v(out)={avdd/2}

* Hold OUT at AVDD/2 for the transfer runs
* rhold stays open in the loop runs, and the deck alters it to 1e-3 ohm for the hold.
rhold out hold 1e15
vhold hold 0 {avdd/2}

* Follow each NMOS reference with its cascode gate at DC
* The 1 F sense capacitors hold the gates at AC ground, as bias lines would.
ecn vcn shcn sensein 0 1
rsensein in sensein 1g
csensein sensein 0 1
vshcn shcn 0 {shift_cm3_main}
ecns vcns shcns senseins 0 1
rsenseins ins senseins 1g
csenseins senseins 0 1
vshcns shcns 0 {shift_cm3_sub}
ecnt vcnt shcnt sensetin 0 1
rsensetin tin sensetin 1g
csensetin sensetin 0 1
vshcnt shcnt 0 {shift_turnaround}

* Follow each PMOS reference with its cascode gate below it
ecp vcp shcp sensein1 0 1
rsensein1 in1 sensein1 1g
csensein1 sensein1 0 1
vshcp 0 shcp {shift_cm1_main}
ecps vcps shcps sensein1s 0 1
rsensein1s in1s sensein1s 1g
csensein1s sensein1s 0 1
vshcps 0 shcps {shift_cm1_sub}
ecp2 vcp2 shcp2 sensein2 0 1
rsensein2 in2 sensein2 1g
csensein2 sensein2 0 1
vshcp2 0 shcp2 {shift_cm2}

* Word bits, set by alter from .control
vd6 d6 0 0
vd7 d7 0 0
vd8 d8 0 0
vd9 d9 0 0
vd10 d10 0 0
vd11 d11 0 0

* Drive each complement at AVDD minus its bit
ed6b d6b 0 avdd d6 1
ed7b d7b 0 avdd d7 1
ed8b d8b 0 avdd d8 1
ed9b d9b 0 avdd d9 1
ed10b d10b 0 avdd d10 1
ed11b d11b 0 avdd d11 1
