* CM3 with ideal sources

* Solve with KLU, tight tolerances for nA and pA currents
.options klu reltol=1e-5 abstol=1e-15 gmin=1e-15

* Drive the mirror
xdut in out vcn d6 d7 d8 d9 d10 d11 d6b d7b d8b d9b d10b d11b avdd 0 pta_mirror_n
vavdd avdd 0 {avdd}
iin 0 in dc 5u ac 1
vout out 0 {avdd/2}

* Track the cascode gate at DC only, V(vcn) = V(in) + V(sh)
ecn vcn sh inf 0 1
rf in inf 1g
cf inf 0 1
vsh sh 0 0.35

* Hold the bits, set by alter from .control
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
