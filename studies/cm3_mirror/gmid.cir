Inversion level of one CM3 finger

.control
* Use one thread and the kit's compatibility mode
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck

foreach corner tt ss ff

  * Bias one unit finger at the mirror's V_DS of about 0.25 V
  circbyline * one finger at $corner
  circbyline .lib corners.lib $corner
  circbyline .options gmin=1e-15 abstol=1e-18 reltol=1e-6
  circbyline xm d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2
  circbyline vd d 0 0.25
  circbyline vg g 0 0.5
  circbyline .end

  * Sweep the gate and take gm/Id
  dc vg 0.1 1.8 2m
  let id = -i(vd)
  let gmid = deriv(id)/id

  * Read gm/Id at 0.1 nA, deep in weak inversion
  meas dc m_gwi find gmid when id=0.1n
  let half = m_gwi/2
  set half = "$&half"

  * Find where gm/Id has halved, about IC = 2 in the EKV interpolation
  meas dc m_ihalf find id when gmid=$half fall=1
  echo "{$corner}_gm_over_id_wi = $&m_gwi"
  echo "{$corner}_i_half = $&m_ihalf"

  * Read the three reference currents, I2/987 per finger
  foreach ib 2 5 10
    let ifin = $ib*1e-6/987
    set ifin = "$&ifin"
    meas dc m_g find gmid when id=$ifin
    let ic = 2*ifin/m_ihalf
    echo "{$corner}_{$ib}u_gm_over_id = $&m_g"
    echo "{$corner}_{$ib}u_ic = $&ic"
  end
  remcirc
end
.endc

.end
