CM3 mismatch of words 0 and 1

.control
* Use one thread and the kit's compatibility mode
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck

* Pick the samples, -D first=6 -D last=10 run seeds 6 to 10
if $?first = 0
  set first = 1
end
if $?last = 0
  set last = 5
end
set ref = m.xdut.xref_m0_0.msky130_fd_pr__nfet_g5v0d10v5
set d6 = m.xdut.xd6_m0_0.msky130_fd_pr__nfet_g5v0d10v5
set sample = $first

while $sample <= $last

  * Draw one sample, the kit evaluates AGAUSS once per finger while parsing
  setseed $sample
  circbyline * cm3 sample $sample
  circbyline .lib corners.lib tt_mm
  circbyline .include ../../cells/pta_mirror_n.spice
  circbyline .include bench.inc
  circbyline .end

  * Read word 0, D6 alone
  alter iin dc = 5u
  alter vd6 dc = 3.3
  op
  let r0 = -i(vout)/5e-6
  let gmid = @{$ref}[gm]/@{$ref}[id]
  let vth = @{$d6}[vth]
  set r0 = "$&r0"
  set gmid = "$&gmid"
  echo "s{$sample}_w0_ratio = $&r0"
  echo "s{$sample}_gm_over_id = $&gmid"
  echo "s{$sample}_vth_d6 = $&vth"

  * Read word 1, D7 alone
  alter vd6 dc = 0
  alter vd7 dc = 3.3
  op
  let r1 = -i(vout)/5e-6
  let r10 = r1/$r0
  echo "s{$sample}_w1_ratio = $&r1"
  echo "s{$sample}_w1_over_w0 = $&r10"

  * Predict sigma from Pelgrom, kit A_VT 8.2 mV um on V_T only, no beta term
  let svt = 8.2e-3/sqrt(1*2)
  let p0 = 100*$gmid*svt*sqrt(1/8 + 1/987)
  let p1 = 100*$gmid*svt*sqrt(1/13 + 1/987)
  let p10 = 100*$gmid*svt*sqrt(1/8 + 1/13)
  echo "s{$sample}_pelgrom_w0_sigma_pct = $&p0"
  echo "s{$sample}_pelgrom_w1_sigma_pct = $&p1"
  echo "s{$sample}_pelgrom_w1_over_w0_sigma_pct = $&p10"

  * Free the sample and step to the next seed
  remcirc
  let next = $sample + 1
  set sample = "$&next"
end
.endc

.end
