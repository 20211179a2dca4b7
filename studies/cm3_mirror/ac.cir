CM3 small-signal gain at word 10

.control
* Use one thread and the kit's compatibility mode
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck

* Pick the corner and netlist, -D cw_in adds the extracted wiring on IN
if $?corner = 0
  set corner = tt
end
if $?cw_in = 0
  set cw_in = 0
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

* Set word 10 at 5 uA
alter vd6 dc = $&avdd
alter vd7 dc = $&avdd
alter vd8 dc = $&avdd
alter vd9 dc = $&avdd
alter vd10 dc = $&avdd
alter vd11 dc = $&avdd
alter iin dc = 5u
op

* Sum the gate capacitance on IN, 1974 mirror gates and 987 cascode drains
let gm = @{$ref}[gm]
let cgate = @{$ref}[cgg] + @{$ref}[cgso] + @{$ref}[cgdo]
let cdrain = @{$cas}[cgdo]
let g_in = 987*gm
let c_in = 1974*cgate + 987*cdrain + $cw_in
echo "{$corner}_gm_finger = $&gm"
echo "{$corner}_cgate_finger = $&cgate"
echo "{$corner}_cw_in = $cw_in"
echo "{$corner}_c_in_hand = $&c_in"

* Estimate the input pole and the cascode source pole
* BSIM4 reports cgs as -dQg/dVs, so the physical value is -[cgs].
let w1 = g_in/c_in
let gc = @{$cas}[gm] + @{$cas}[gmbs]
let cx = -@{$cas}[cgs] + @{$cas}[cgso] + @{$cas}[capbs] + @{$ref}[cgdo] + @{$ref}[capbd]
let wx = gc/cx
let f_hand = w1/(2*pi)
let tau_hand = 1/w1
let f_cas = wx/(2*pi)
echo "{$corner}_f_hand = $&f_hand"
echo "{$corner}_tau_hand = $&tau_hand"
echo "{$corner}_f_cascode_hand = $&f_cas"

* Sweep and normalise to the gain at 1 kHz
ac dec 50 1k 1g
let h = -i(vout)
let hm = abs(h)/abs(h[0])
let hdb = db(h)
let hph = 180/pi*cph(h)
let yin = 1/v(in)
let cin = imag(yin)/(2*pi*real(frequency))
meas ac m_f3db when hm=0.70710678 fall=1
meas ac m_peak max hm
meas ac m_ph100k find hph at=100k
meas ac m_c_in find cin at=10k
let tau = -m_ph100k*pi/180/(2*pi*100e3)
let f_tau = 1/(2*pi*tau)
let hdc = abs(h[0])
echo "{$corner}_h_1k = $&hdc"
echo "{$corner}_f3db = $&m_f3db"
echo "{$corner}_peak = $&m_peak"
echo "{$corner}_phase_100k_deg = $&m_ph100k"
echo "{$corner}_tau_100k = $&tau"
echo "{$corner}_f_from_tau = $&f_tau"
echo "{$corner}_c_in_ac = $&m_c_in"

* Print magnitude and phase at a few frequencies
foreach f 10 100 300 1000 3000 10000
  meas ac m_db find hdb at={$f}k
  meas ac m_deg find hph at={$f}k
  echo "{$corner}_{$f}k_db = $&m_db"
  echo "{$corner}_{$f}k_deg = $&m_deg"
end
.endc

.end
