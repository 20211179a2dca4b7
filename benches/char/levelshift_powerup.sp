Level shifter power-up with DVDD off, then DVDD switched on

* AVDD ramps up in 10 us with DVDD at 0 V, DVDD follows at 30 us
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 30u 0 31u {dvdd})
vin in 0 0

* Shifter under test, loaded as in the levelshift bench
xshift in out outb avdd dvdd 0 pta_levelshift
cout out 0 100f
coutb outb 0 100f

.control
set num_threads=1
tran 5n 50u

* Outputs and supply current with AVDD up and DVDD off
meas tran off_out find v(out) at=25u
meas tran off_outb find v(outb) at=25u
meas tran off_avdd avg i(vavdd) from=20u to=29u
meas tran off_supply find v(avdd) at=25u
let out_v = off_out
let outb_v = off_outb
let supply = abs(off_avdd)*1e9
echo "off_out_v = $&out_v"
echo "off_outb_v = $&outb_v"
echo "off_static_na = $&supply"
let state = (off_out lt 0.1*off_supply) and (off_outb gt 0.9*off_supply)
echo "off_state = $&state"

* Largest excursion of OUT and smallest of OUTB while DVDD comes up
meas tran rise_out max v(out) from=29u to=50u
meas tran rise_outb min v(outb) from=29u to=50u
let glitch = rise_out
let dip = rise_outb
echo "dvdd_on_out_max_v = $&glitch"
echo "dvdd_on_outb_min_v = $&dip"
.endc

.end
