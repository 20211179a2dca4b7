Biquad Q with mirror poles

* Values
.param twopi = 6.283185307179586
.param c0 = 10p
.param f0 = 100k
.param q0 = 10
.param gmi = {twopi*f0*c0}
.param gmq = {gmi/q0}
.param pm = 1.46e6
.param mon = 1
.param rm = 1k
.param cm = {1/(twopi*pm*rm)}

* Mirror with one pole at pm
.subckt mir a b
r1 a 0 {rm}
c1 a 0 {cm}
g1 0 b a 0 {1/rm}
.ends

* Transconductor, half its current through one mirror and half through two
* With mon = 0 the whole current takes the direct path, which is the reference case.
.subckt gmir inp inn out gm=1u
g0 0 out inp inn {gm*(1-mon)}
g1 0 a inp inn {gm*mon/2}
x1 a out mir
g2 0 b inp inn {gm*mon/2}
x2 b c mir
x3 c out mir
.ends

* Two-integrator loop, bandpass at bp, lowpass at lp
vin in 0 dc 0 ac 1
xin in 0 bp gmir gm={gmi}
xlp 0 lp bp gmir gm={gmi}
xq 0 bp bp gmir gm={gmq}
xbp bp 0 lp gmir gm={gmi}
cbp bp 0 {c0}
clp lp 0 {c0}
.ic v(bp)=1m

.control
set num_threads=1
set got10 = 0
set got05 = 0

* Q deficits 1/q0 - 1/Q at 10 % and 0.5 % above Q = 10
let d10 = 1/10 - 1/11
let d05 = 1/10 - 1/10.05
set d10 = $&d10
set d05 = $&d05

* Find the same poles from the hand formula, 2*w0*1.5/p = deficit
let ph10 = 3*100e3/d10/1e6
let ph05 = 3*100e3/d05/1e6
echo "p_q10pct_hand_mhz = $&ph10"
echo "p_q05pct_hand_mhz = $&ph05"

* Sweep the mirror pole, 0 is the reference without mirrors
foreach pv 0 1.46e6 3e6 5e6 10e6 20e6 50e6 100e6 200e6 500e6 1000e6
  if $pv = 0
    alterparam mon = 0
  else
    alterparam mon = 1
    alterparam pm = $pv
  end
  reset

  * Ring down from 1 mV on bp, peaks 2 and 12
  * Peak 2 comes late enough for the mirror modes (0.11 us at 1.46 MHz) to have died out.
  tran 5n 140u 0 5n uic
  meas tran t2 when v(bp)=0 rise=2
  meas tran t3 when v(bp)=0 fall=3
  meas tran t12 when v(bp)=0 rise=12
  meas tran t13 when v(bp)=0 fall=13
  meas tran a2 max v(bp) from=$&t2 to=$&t3
  meas tran a12 max v(bp) from=$&t12 to=$&t13

  * Take Q from the pole, negative when the ring grows
  let sig = ln(a12/a2)/(t12 - t2)
  let wd = 2*pi*10/(t12 - t2)
  let q = sqrt(sig^2 + wd^2)/(-2*sig)
  let d = 1/10 - 1/q
  set q = $&q
  set d = $&d

  * Check |Q| against the AC peak and -3 dB bandwidth
  * AC gives no sign, and its 1 Hz grid cannot resolve Q above about 50.
  set qac = none
  if abs(q) < 50
    ac lin 40001 80k 120k
    meas ac pk max vdb(bp)
    let y3 = pk - 10*log10(2)
    meas ac flo when vdb(bp)=$&y3 rise=1
    meas ac fhi when vdb(bp)=$&y3 fall=1
    let qac = sqrt(flo*fhi)/(fhi - flo)
    set qac = $&qac
  end

  if $pv = 0
    echo "q_ref = $q"
    echo "q_ref_ac = $qac"
  else
    * Compare the deficit with the hand formula, tau = 1.5/p per integrator
    let pmhz = $pv/1e6
    let x = 1/pmhz
    let d = $d
    let dh = 2*(2*pi*100e3)*1.5/(2*pi*$pv)
    let ratio = d/dh
    echo "p_mhz = $&pmhz q = $q q_ac = $qac deficit = $&d deficit_hand = $&dh deficit_ratio = $&ratio"
    if $pv = 1.46e6
      let qh = 1/(1/10 - dh)
      echo "q_eff = $q"
      echo "q_eff_ac = $qac"
      echo "q_eff_hand = $&qh"
    end

    * Interpolate the deficit in 1/p between listed poles
    if $got10 = 0
      if d <= $d10
        let pb = 1/($xprev + ($d10 - $dprev)*(x - $xprev)/(d - $dprev))
        echo "p_q10pct_mhz = $&pb"
        set got10 = 1
      end
    end
    if $got05 = 0
      if d <= $d05
        let pb = 1/($xprev + ($d05 - $dprev)*(x - $xprev)/(d - $dprev))
        echo "p_q05pct_mhz = $&pb"
        set got05 = 1
      end
    end
    set xprev = $&x
    set dprev = $&d
  end
end
.endc
.end
