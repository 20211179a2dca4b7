Mirror pair in the unity-feedback integrator

.control
* Use one thread and the kit's compatibility mode
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck

* Pick the corner and word, -D corner=ss -D word=6
if $?corner = 0
  set corner = tt
end
if $?word = 0
  set word = 10
end

* Build the bench from the netlists in the run folder
circbyline * mirror pair at $corner, word $word
circbyline .lib corners.lib $corner
circbyline .include pta_mirror_n.spice
circbyline .include pta_mirror_p.spice
circbyline .include bench.inc
circbyline .end

* Read the supply, gmd and the load once
* Keep them as variables, because every later plot has its own vectors.
let supply = @vavdd[dc]
set avdd = "$&supply"
let pair = 2*@g1[gain]
set gmd = "$&pair"
let capacitance = @cload[capacitance]
set load = "$&capacitance"
echo "avdd_v = $avdd"
echo "gmd_s = $gmd"
echo "cload_f = $load"

* Set the bits of the word, Table III patterns D11..D6
compose patterns values 1 2 3 4 7 8 15 16 31 32 63
let chosen = patterns[$word]
set pattern = "$&chosen"
foreach bit 6 7 8 9 10 11
  let level = $avdd*(floor($pattern/2^($bit - 6)) - 2*floor($pattern/2^($bit - 5)))
  alter vd{$bit} dc = $&level
end

* Close the loop and list every finger's operating point
if $?loop
  op
  let level = v(out)
  echo "loop_out_v = $&level"
  show m : vds vgs vdsat l > saturation_loop.txt

  * Sweep the loop gain T = -V(out)/V(inn)
  ac dec 100 100 100meg
  let gain = -v(out)/v(inn)
  let size = abs(gain)
  let phase = 180/pi*cph(gain)
  meas ac crossover_hz when size=1 fall=1
  meas ac crossover_phase find phase at=crossover_hz
  let margin = 180 + crossover_phase
  echo "crossover_hz = $&crossover_hz"
  echo "phase_margin_deg = $&margin"
  set crossover = "$&crossover_hz"
end

* Hold OUT at AVDD/2 for the mirror transfer H = I(OUT)/(gmd (V(INP) - V(INN)))
alter rhold = 1e-3
op
show m : vds vgs vdsat l > saturation_hold.txt

* Sweep H and read its size at 1 kHz
ac dec 100 100 100meg
let transfer = i(vhold)/($gmd*(v(inp) - v(inn)))
let size = abs(transfer)
let phase = 180/pi*cph(transfer)
meas ac low_size find size at=1k
echo "transfer_1k = $&low_size"

* Read the size at the loop's crossover, for the hand crossover gmd |H| / (2 pi C)
if $?loop
  meas ac crossover_size find size at=$crossover
  echo "transfer_crossover_size = $&crossover_size"
end

* Apply the tool's margin to the simulated H, 90 degrees plus its phase where gmd |H| / (w C) = 1
* This leaves out the cells' own admittance at OUT, as the tool does.
if $?loop
  let ideal = $gmd*size/(2*pi*real(frequency)*$load)
  meas ac ideal_crossover_hz when ideal=1 fall=1
  meas ac ideal_phase find phase at=ideal_crossover_hz
  let margin = 90 + ideal_phase
  echo "transfer_crossover_hz = $&ideal_crossover_hz"
  echo "transfer_margin_deg = $&margin"
end

* Read the cells' own capacitance at OUT at the crossover
* The injection is turned to -1 V against 1 V on the hold source, so INN stays at AC ground
* and the pair adds no current.
if $?loop
  alter vinject acphase = 180
  alter vhold acmag = 1
  ac lin 1 $crossover $crossover
  let admittance = -i(vhold)/v(hold)
  let cells = imag(admittance)/(2*pi*real(frequency)) - $load
  let conductance = real(admittance)
  echo "cells_out_f = $&cells"
  echo "cells_out_s = $&conductance"
  alter vinject acphase = 0
  alter vhold acmag = 0
end

* Excess phase 2 w0 tau at 100 kHz from the group delay
* The step of 1e-3 either side of f0 is the tool's.
ac lin 3 99.9k 100.1k
let transfer = i(vhold)/($gmd*(v(inp) - v(inn)))
let phase = cph(transfer)
let excess = -(phase[2] - phase[0])/1e-3
echo "two_w0_tau = $&excess"
.endc

.end
