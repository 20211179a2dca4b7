Poles of every bank of CM1, CM2, CM3 and the turnaround at both fine ends

* Input currents I1 and I2 at codes (10, 63) and (10, 0)
* iref is the bias sheet's I1 at f = 63 (design input_current), and iref_f0 is I1 over the
* sheet's fine.k of 3.8102, because the tail current falls by the DAC's tail ratio K.
.param iref=8.8u
.param iref_f0=2.3096u
.csparam iref_f0={iref_f0}
.csparam supply={vdd}

* Cascode gate shifts from each diode
* They are the design file's cascode_shift, whose headroom table in the bias sheet keeps every
* mirror and cascode finger at least 0.1 V out of triode at every corner and crossing.
.param shift_cm3_main=0.3 shift_cm3_sub=0.24 shift_turnaround=0.6
.param shift_cm1_main=0.65 shift_cm1_sub=0.55 shift_cm2=0.65

* Resolve the nA leg currents
.options reltol=1e-5 abstol=1e-15 gmin=1e-15

* Mirrors under test, OUT held as an AC ground
xp in1 in1s in2 outp feed1 out2 feed2 vcp vcps vcp2 d6 d7 d8 d9 d10 d11 d6b d7b d8b d9b d10b d11b avdd 0 pta_mirror_p
xn in ins outn vcn vcns tin tout vcnt d6 d7 d8 d9 d10 d11 d6b d7b d8b d9b d10b d11b avdd 0 pta_mirror_n
vavdd avdd 0 {vdd}
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}

* Sink I1 and I2, also the AC drives of CM1's main bank and of CM2
vsense1 in1 sink1 0
i1 sink1 0 dc {iref} ac 0
vsense2 in2 sink2 0
i2 sink2 0 dc {iref} ac 0

* Sense both ports of every joint between the cells
* Each bank's gain is taken against the current at its own input port, so the drain
* capacitance of the bank that feeds the joint is left out, as in the mirror budget.
vtin feed1 tin 0
vtout turnjoint tout 0
vin1s in1s turnjoint 0
vout2 out2 cm3joint 0
vin cm3joint in 0
vins feed2 ins 0

* AC drives at the joints
iturn 0 feed1 dc 0 ac 0
icm1sub turnjoint 0 dc 0 ac 0
icm3main 0 cm3joint dc 0 ac 0
icm3sub 0 feed2 dc 0 ac 0

* AC grounds of the joints, switched in by shorting the resistor
* The 1 F capacitor leaves the DC point alone.
choldturn turnjoint holdturn 1
rholdturn holdturn 0 1e12
choldcm2 cm3joint holdcm2 1
rholdcm2 holdcm2 0 1e12

* Follow each NMOS reference with its cascode gate at DC
* The 1 F sense capacitor holds every cascode gate at AC ground, as a bias line would.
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

* Leg selects, set below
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

* Sweep each pair of banks at each fine end
* The two banks of a sweep share only ideal sources, so each sees its own drive alone.
foreach end 63 0

  * Move I1 and I2 to f = 0 and undo the drives and holds of the last sweep
  if $end = 0
    alter i1 dc = $&iref_f0
    alter i2 dc = $&iref_f0
    alter vd8 dc = 0
    alter i2 acmag = 0
    alter iturn acmag = 0
    alter rholdcm2 r = 1e12
    alter rholdturn r = 1e12
  end

  foreach sweep 1 2 3

    * Drive both main banks at word 9, D11 alone
    if $sweep = 1
      alter vd11 dc = $&supply
      alter i1 acmag = 1
      alter icm3main acmag = 1
      ac dec 50 1k 1g
      let cm1_main = i(voutp)/i(vsense1)
      let main = -i(voutn)/i(vin)
      let expected = 55/89
      set paths = ( cm1_main main )
    end

    * Drive both sub-banks at word 3, D8 alone
    if $sweep = 2
      alter vd11 dc = 0
      alter vd8 dc = $&supply
      alter i1 acmag = 0
      alter icm3main acmag = 0
      alter icm1sub acmag = 1
      alter icm3sub acmag = 1
      ac dec 50 1k 1g
      let cm1_sub = i(voutp)/i(vin1s)
      let sub = -i(voutn)/i(vins)
      let expected = 34/144
      set paths = ( cm1_sub sub )
    end

    * Drive CM2 and the turnaround into held joints
    if $sweep = 3
      alter icm1sub acmag = 0
      alter icm3sub acmag = 0
      alter i2 acmag = 1
      alter iturn acmag = 1
      alter rholdcm2 r = 1m
      alter rholdturn r = 1m
      ac dec 50 1k 1g
      let cm2 = i(vout2)/i(vsense2)
      let turn = i(vtout)/i(vtin)
      let expected = 1
      set paths = ( cm2 turn )
    end

    * Measure each path of the sweep
    foreach path $paths
      let phase = 180/pi*cph({$path})
      let size = abs({$path})

      * Refuse a path that passes no signal
      * Its phase is numerical noise and can cross -45 degrees anywhere.
      meas ac {$path}_gain find size at=1k
      let low = {$path}_gain
      if abs(low/expected - 1) > 0.05
        echo "Error: $path passes $&low of its input at 1 kHz, not $&expected, at f = $end"
      end

      * Find -45 degrees
      * A sweep without the crossing leaves the measure undefined, so the figure is never printed.
      if $end = 63
        meas ac {$path}_pole_hz when phase=-45 fall=1
        let {$path}_pole_mhz = {$path}_pole_hz/1e6
        print {$path}_pole_mhz
      else
        meas ac {$path}_pole_f0_hz when phase=-45 fall=1
        let {$path}_pole_f0_mhz = {$path}_pole_f0_hz/1e6
        print {$path}_pole_f0_mhz
      end
    end
    echo "sweep $sweep done, f = $end"
  end
end
.endc

.end
