CM3 word gains, margins and leakage

.control
* Use one thread and the kit's compatibility mode
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck

* Pick the corner and netlist, -D corner=ss and -D ext change them
if $?corner = 0
  set corner = tt
end
set cell = ../../cells/pta_mirror_n.spice
set ref = m.xdut.xref_m0_0.msky130_fd_pr__nfet_g5v0d10v5
set cas = m.xdut.xref_c0_0.msky130_fd_pr__nfet_g5v0d10v5
if $?ext
  set cell = ../../build/extracted/pta_mirror_n.spice
  set ref = m.xdut.x50.msky130_fd_pr__nfet_g5v0d10v5
  set cas = m.xdut.x2.msky130_fd_pr__nfet_g5v0d10v5
end

* Build the bench
circbyline * cm3 at $corner
circbyline .lib corners.lib $corner
circbyline .include $cell
circbyline .include bench.inc
circbyline .end
op
let avdd = v(avdd)
set avdd = "$&avdd"
echo "{$corner}_avdd = $avdd"

* Sweep the cascode gate shift from 0.25 to 0.45 V
* Values that outlive an analysis are kept as variables, because each op starts a new plot.
foreach sh 25 35 45
  alter vsh dc = 0.{$sh}
  set emax = 0
  set w = 0

  * Step through the words of Table III, patterns D11..D6
  foreach p 1 2 3 4 7 8 15 16 31 32 63

    * Set the bits of this word
    let v0 = $avdd*(floor($p/1) - 2*floor($p/2))
    let v1 = $avdd*(floor($p/2) - 2*floor($p/4))
    let v2 = $avdd*(floor($p/4) - 2*floor($p/8))
    let v3 = $avdd*(floor($p/8) - 2*floor($p/16))
    let v4 = $avdd*(floor($p/16) - 2*floor($p/32))
    let v5 = $avdd*(floor($p/32) - 2*floor($p/64))
    alter vd6 dc = $&v0
    alter vd7 dc = $&v1
    alter vd8 dc = $&v2
    alter vd9 dc = $&v3
    alter vd10 dc = $&v4
    alter vd11 dc = $&v5

    * Read the ratio and its error at each reference current
    foreach ib 2 5 10
      alter iin dc = {$ib}u
      op
      let ratio = -i(vout)/($ib*1e-6)
      let err = 100*(ratio/1.6180340^($w - 10) - 1)
      let aerr = abs(err)
      if aerr > $emax
        set emax = "$&aerr"
      end
      if $sh = 35
        echo "{$corner}_{$ib}u_w{$w}_ratio = $&ratio"
        echo "{$corner}_{$ib}u_w{$w}_err_pct = $&err"
      end

      * Print the saturation margins of one reference finger of each kind
      if $w = 10
        let mm = @{$ref}[vds] - @{$ref}[vdsat]
        let mc = @{$cas}[vds] - @{$cas}[vdsat]
        let vin = v(in)
        echo "{$corner}_{$ib}u_s{$sh}_vin = $&vin"
        echo "{$corner}_{$ib}u_s{$sh}_mirror_margin = $&mm"
        echo "{$corner}_{$ib}u_s{$sh}_cascode_margin = $&mc"
      end
    end

    * Count the word
    let wn = $w + 1
    set w = "$&wn"
  end
  echo "{$corner}_s{$sh}_err_max_pct = $emax"
end

* Read gm/Id of a reference finger at word 10
alter vsh dc = 0.35
foreach ib 2 5 10
  alter iin dc = {$ib}u
  op
  let gmid = @{$ref}[gm]/@{$ref}[id]
  echo "{$corner}_{$ib}u_gm_over_id = $&gmid"
end

* Switch every leg off and read OUT, AVDD and the D11 drain
* The complements follow the bits in bench.inc, so every steering switch is on.
alter vd6 dc = 0
alter vd7 dc = 0
alter vd8 dc = 0
alter vd9 dc = 0
alter vd10 dc = 0
alter vd11 dc = 0
foreach ib 2 5 10
  alter iin dc = {$ib}u
  op
  let ioff = -i(vout)
  let isteer = -i(vavdd)
  let vy = v(xdut.y_d11)
  echo "{$corner}_{$ib}u_i_off = $&ioff"
  echo "{$corner}_{$ib}u_i_avdd_off = $&isteer"
  echo "{$corner}_{$ib}u_v_y_d11_off = $&vy"
end
.endc

.end
