Off-state leakage of one CM3 leg switch finger

.control
* Use one thread and the kit's compatibility mode
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck

foreach corner tt ss ff

  * Hold three W=2 fingers off, drains at AVDD/2, gates at 0 V
  circbyline * switch finger at $corner
  circbyline .lib corners.lib $corner
  circbyline .options gmin=1e-15 abstol=1e-18 reltol=1e-6
  circbyline x1 d1 0 s 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
  circbyline x2 d2 0 s 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
  circbyline x3 d3 0 s 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2
  circbyline vd1 d1 0 {avdd/2}
  circbyline vd2 d2 0 {avdd/2}
  circbyline vd3 d3 0 {avdd/2}
  circbyline vs s 0 0
  circbyline .end

  * Lift the common source to give V_GS below 0 V
  foreach vs 0 100 200 300
    alter vs dc = {$vs}m
    op
    let l05 = -i(vd1)
    let l10 = -i(vd2)
    let l20 = -i(vd3)
    echo "{$corner}_vs{$vs}m_leak_l0p5 = $&l05"
    echo "{$corner}_vs{$vs}m_leak_l1 = $&l10"
    echo "{$corner}_vs{$vs}m_leak_l2 = $&l20"
  end
  remcirc
end
.endc

.end
